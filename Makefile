CONFIG := signoff/seigm.toml
CORNER ?= tt
BENCH ?= channel
PYTHON ?= python3

.PHONY: all channel sim deps generated pytest test signoff clean

all: channel

channel:
	signoff sim $(CONFIG) channel --corner tt
	@cat build/signoff/seigm.sim.channel/spec/table.md

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy

pytest: deps
	$(PYTHON) -m pytest -q tests

generated:
	$(PYTHON) cells/seigm_dac.py build/generated/seigm_dac.spice

test: pytest signoff

signoff: generated
	signoff run $(CONFIG)

clean:
	rm -rf build
