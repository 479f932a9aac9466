CONFIG := signoff/seigm.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNER ?= tt
BENCH ?= channel

# every python step, signoff's post scripts included, runs in an own environment, because a system
# python may refuse pip installs (PEP 668)
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

DRAWN := seigm_core seigm_pair seigm_dac seigm_bias
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all channel sim deps generated layout pytest test signoff records datasheet budget crossings clean

all: channel

channel: deps generated layout
	signoff sim $(CONFIG) channel --corner tt
	@cat build/signoff/seigm.sim.channel/spec/table.md

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

deps: $(VENV)/installed

# make -B remakes this target too, so each step is skipped when its result is already there
$(VENV)/installed:
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -c 'import pytest, numpy, klayout.db, matplotlib' 2>/dev/null \
		|| $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy klayout matplotlib
	touch $@

pytest: deps
	$(PYTHON) -m pytest -q tests

generated: deps
	$(PYTHON) cells/seigm_dac.py build/generated/seigm_dac.spice

layout: deps $(GDS)

# magic runs each script from the project root, and the script writes build/gds/NAME.gds
build/gds/%.gds: layout/%.tcl layout/extblock.py | $(VENV)/installed
	rm -f $@
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1 \
		|| { tail -20 build/gds/$*.log; exit 1; }
	test -s $@ || { tail -20 build/gds/$*.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

test: pytest signoff

# every configuration runs even when one fails, and any failure fails the target
CONFIGS := signoff/seigm_core.toml signoff/seigm_pair.toml signoff/seigm_dac.toml signoff/seigm_bias.toml $(CONFIG)

signoff: generated layout
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

# the model's long records at every corner: Gm over all 64 codes and THD against code and amplitude,
# written to model_gm.dat and model_thd.dat in each corner's run folder
CORNERS := tt,ss_hot,ss_cold,ff_cold
records: generated layout
	signoff sim $(CONFIG) model --corner $(CORNERS) -j 4

# the datasheet's curves and tables from a whole run's spec folder and reports, named by RUN; the drawn
# cells' areas are in the reports of their own configurations
SPEC ?= build/signoff/seigm/spec
REPORTS ?= $(DRAWN:%=build/signoff/%/report.json)
datasheet:
	test -n "$(RUN)" || { echo "name the run: make datasheet RUN='...'"; exit 1; }
	$(PYTHON) doc/plots.py $(SPEC) --gds $(GDS) --out doc/plots --run "$(RUN)"
	$(PYTHON) doc/characteristics.py $(SPEC) --run "$(RUN)" -o doc/characteristics.rst
	$(PYTHON) doc/model_table.py $(SPEC) --run "$(RUN)" -o doc/model.rst
	$(PYTHON) doc/budget.py $(SPEC) --run "$(RUN)" -o doc/budget.rst
	$(PYTHON) doc/drawn.py $(GDS) --reports $(REPORTS) --run "$(RUN)" -o doc/drawn.rst

# the error budget of the linearity row at ss_hot alone, written to build/budget.rst
budget: generated layout
	signoff sim $(CONFIG) pair core dac gmcode --corner ss_hot -j 4
	$(PYTHON) doc/budget.py build/signoff/seigm.sim.pair+core+dac+gmcode/spec --run "make budget" -o build/budget.rst

# the crossings of the supply, temperature and passive ranges, outside CI
CROSSINGS := ff_hot_low,ss_cold_high,ss_hot_bcs,ff_cold_wcs
crossings: generated layout
	signoff sim crossings/crossings.toml pair core bias dac g0 --corner $(CROSSINGS) -j 4

clean:
	rm -rf build
