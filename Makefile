CONFIG := signoff/seigm.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNER ?= tt
BENCH ?= channel
PYTHON ?= python3

.PHONY: all channel sim deps generated layout pytest test signoff records datasheet budget crossings clean

all: channel

channel:
	signoff sim $(CONFIG) channel --corner tt
	@cat build/signoff/seigm.sim.channel/spec/table.md

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy klayout matplotlib

pytest: deps
	$(PYTHON) -m pytest -q tests

generated:
	$(PYTHON) cells/seigm_dac.py build/generated/seigm_dac.spice

layout: build/gds/seigm_core.gds

# magic runs the script from the project root and writes build/gds/seigm_core.gds
build/gds/seigm_core.gds: layout/seigm_core.tcl layout/extblock.py
	rm -f $@
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/seigm_core.tcl < /dev/null > build/gds/magic.log 2>&1 \
		|| { tail -20 build/gds/magic.log; exit 1; }
	test -s $@ || { tail -20 build/gds/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

test: pytest signoff

# both configurations run even when the first fails, and either failure fails the target
signoff: generated layout
	status=0; \
	signoff run signoff/seigm_core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# the model's long records at every corner: Gm over all 64 codes and THD against code and amplitude,
# written to model_gm.dat and model_thd.dat in each corner's run folder
CORNERS := tt,ss_hot,ss_cold,ff_cold
records: generated layout
	signoff sim $(CONFIG) model --corner $(CORNERS) -j 4

# the datasheet's curves and tables from a whole run's spec folder, named by RUN
SPEC ?= build/signoff/seigm/spec
datasheet:
	test -n "$(RUN)" || { echo "name the run: make datasheet RUN='...'"; exit 1; }
	$(PYTHON) doc/plots.py $(SPEC) --gds build/gds/seigm_core.gds --out doc/plots --run "$(RUN)"
	$(PYTHON) doc/characteristics.py $(SPEC) --run "$(RUN)" -o doc/characteristics.rst
	$(PYTHON) doc/model_table.py $(SPEC) --run "$(RUN)" -o doc/model.rst
	$(PYTHON) doc/budget.py $(SPEC) --run "$(RUN)" -o doc/budget.rst

# the error budget of the linearity row at ss_hot alone, written to build/budget.rst
budget: generated layout
	signoff sim $(CONFIG) pair core dac gmcode --corner ss_hot -j 4
	$(PYTHON) doc/budget.py build/signoff/seigm.sim.pair+core+dac+gmcode/spec --run "make budget" -o build/budget.rst

# the crossings of the supply, temperature and passive ranges, outside CI
CROSSINGS := ff_hot_low,ss_cold_high,ss_hot_bcs,ff_cold_wcs
crossings: generated
	signoff sim crossings/crossings.toml pair core bias dac g0 --corner $(CROSSINGS) -j 4

clean:
	rm -rf build
