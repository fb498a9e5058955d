PYTHON ?= python3
CONFIG := signoff/lpf3.toml
BENCHES := ac thd wakeup power powerdown noise bodybias function startup

.PHONY: setup test tt signoff core buffer

setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

test: setup
	$(PYTHON) -m pytest -q tests

tt: setup
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt | head -n 1 || exit 1; done

signoff: setup
	signoff run $(CONFIG)

# design testbenches outside the sign-off, at the corners and crossings: name,process,vdd,temp[,res and cap]
CORNERS := tt,tt,1.8,27 ss,ss,1.62,-40,high ff,ff,1.98,85,low \
           ss_85c,ss,1.62,85,high ff_m40c,ff,1.98,-40,low ff_1v62,ff,1.62,85,low
BUFFER_POST := --post "ac" --post "thd --f0 500e3 --periods 8"

# bias core, also at the supply ends
core:
	@for corner in $(CORNERS) tt_1v62,tt,1.62,27 tt_1v98,tt,1.98,27; do \
		$(PYTHON) benches/design_bench.py benches/startup_core.sp $$(echo $$corner | tr , ' ') || exit 1; \
	done

buffer:
	@for corner in $(CORNERS); do \
		$(PYTHON) benches/design_bench.py benches/buffer_bench.sp $$(echo $$corner | tr , ' ') $(BUFFER_POST) || exit 1; \
	done
