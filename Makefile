PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/lpf3.toml
CROSSINGS := crossings/lpf3.toml
BENCHES := ac thd wakeup power powerdown noise bodybias function offset startup cmfb auxloop model
LOCKED := tt,ss,ff,ss_hot,ff_cold
CROSSING_CORNERS := ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_rc_high_cold,ff_rc_high_hot,ss_rc_low_cold,ss_rc_low_27c,ss_rc_low_hot
CROSSING_COMMAND := signoff sim $(CROSSINGS) $(BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 7 --out build/crossings
DESIGN_COMMAND := signoff sim $(CROSSINGS) core buffer pair_transfer --corner $(CROSSING_CORNERS) --samples 0 --schematic -j 8 --out build/crossings_design
PLOTS_COMMAND := signoff sim $(CONFIG) ac wakeup thd noise --corner $(LOCKED) --samples 0 -j 4 --out build/plots

.PHONY: setup test tt signoff layout picture crossings core buffer plots records characterise

setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

test: setup
	$(PYTHON) -m pytest -q tests

tt: setup layout
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j 8 --out build/tt

signoff: setup layout
	signoff run $(CONFIG)
	signoff run signoff/node1.toml

layout:
	$(PYTHON_EXE) layout/node1.py build/layout/node1.gds

picture: layout
	$(PYTHON_EXE) layout/png.py

# outside CI: every bench at the crossings, and the block testbenches; a missed row is
# a result here, and the table fails when a figure is missing
crossings: setup layout
	-$(CROSSING_COMMAND)
	-$(DESIGN_COMMAND)
	$(PYTHON) crossings/table.py build/crossings/spec --command "$(CROSSING_COMMAND)" \
		--design core buffer pair_transfer --design-run build/crossings_design/spec --design-command "$(DESIGN_COMMAND)" > doc/crossings.md.new
	mv doc/crossings.md.new doc/crossings.md

core: setup
	signoff sim $(CROSSINGS) core --corner $(LOCKED),$(CROSSING_CORNERS) --samples 0 --schematic -j 8 --out build/core

buffer: setup
	signoff sim $(CROSSINGS) buffer --corner $(LOCKED),$(CROSSING_CORNERS) --samples 0 --schematic -j 8 --out build/buffer

# -j 4 leaves half the machine to other work
plots: layout
	$(PYTHON) -m pip install --quiet -e ".[plots]"
	$(PLOTS_COMMAND)
	$(PYTHON) doc/plots.py build/plots/spec

# outside CI: long records on the model, with the parameters of each corner's node testbenches
RECORDS_COMMAND := signoff sim $(CONFIG) model --corner $(LOCKED) --samples 0 -j 5 --out build/records
records: setup layout
	$(RECORDS_COMMAND)
	$(PYTHON) model/records.py build/records/spec/model --command "$(RECORDS_COMMAND)" > doc/records.md.new
	mv doc/records.md.new doc/records.md

# outside CI: the filter as a user meets it, four runs and one generated table; a case that
# fails to run leaves its figure missing, and the table then fails
DISTORTION_COMMAND := signoff sim characterise/distortion.toml thd_level ac thd --samples 0 -j 8 --out build/characterise/distortion
SUPPLY_COMMAND := signoff sim characterise/supply.toml psrr power block_currents -j 8 --out build/characterise/supply
OUTPUT_COMMAND := signoff sim characterise/output.toml shape sampling --corner $(LOCKED) --samples 0 -j 8 --out build/characterise/output
NOISE_COMMAND := signoff sim characterise/noise.toml noise_shares --corner $(LOCKED),ff_rc_high_hot --samples 0 -j 6 --out build/characterise/noise
characterise: setup layout
	-$(DISTORTION_COMMAND)
	-$(SUPPLY_COMMAND)
	-$(OUTPUT_COMMAND)
	-$(NOISE_COMMAND)
	$(PYTHON) characterise/table.py \
		--group distortion build/characterise/distortion/spec "$(DISTORTION_COMMAND)" \
		--group supply build/characterise/supply/spec "$(SUPPLY_COMMAND)" \
		--group output build/characterise/output/spec "$(OUTPUT_COMMAND)" \
		--group noise build/characterise/noise/spec "$(NOISE_COMMAND)" > doc/characteristics.md.new
	mv doc/characteristics.md.new doc/characteristics.md
