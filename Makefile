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

# bias core design testbench, outside the sign-off: corners, crossings and supply ends
core:
	$(PYTHON) benches/design_bench.py benches/startup_core.sp tt tt 1.8 27
	$(PYTHON) benches/design_bench.py benches/startup_core.sp ss ss 1.62 -40 high
	$(PYTHON) benches/design_bench.py benches/startup_core.sp ff ff 1.98 85 low
	$(PYTHON) benches/design_bench.py benches/startup_core.sp ss_85c ss 1.62 85 high
	$(PYTHON) benches/design_bench.py benches/startup_core.sp ff_m40c ff 1.98 -40 low
	$(PYTHON) benches/design_bench.py benches/startup_core.sp ff_1v62 ff 1.62 85 low
	$(PYTHON) benches/design_bench.py benches/startup_core.sp tt_1v62 tt 1.62 27
	$(PYTHON) benches/design_bench.py benches/startup_core.sp tt_1v98 tt 1.98 27

# output buffer design testbench, outside the sign-off
BUFFER_POST := --post "ac" --post "thd --f0 500e3 --periods 8"
buffer:
	$(PYTHON) benches/design_bench.py benches/buffer_bench.sp tt tt 1.8 27 $(BUFFER_POST)
	$(PYTHON) benches/design_bench.py benches/buffer_bench.sp ss ss 1.62 -40 high $(BUFFER_POST)
	$(PYTHON) benches/design_bench.py benches/buffer_bench.sp ff ff 1.98 85 low $(BUFFER_POST)
	$(PYTHON) benches/design_bench.py benches/buffer_bench.sp ss_85c ss 1.62 85 high $(BUFFER_POST)
	$(PYTHON) benches/design_bench.py benches/buffer_bench.sp ff_m40c ff 1.98 -40 low $(BUFFER_POST)
	$(PYTHON) benches/design_bench.py benches/buffer_bench.sp ff_1v62 ff 1.62 85 low $(BUFFER_POST)
