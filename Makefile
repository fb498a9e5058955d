PYTHON ?= python3
CONFIG := signoff/lpf3.toml
BENCHES := ac thd wakeup power powerdown noise bodybias function startup

.PHONY: setup test tt signoff core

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
	$(PYTHON) benches/core_bench.py tt tt 1.8 27
	$(PYTHON) benches/core_bench.py ss ss 1.62 -40 high
	$(PYTHON) benches/core_bench.py ff ff 1.98 85 low
	$(PYTHON) benches/core_bench.py ss_85c ss 1.62 85 high
	$(PYTHON) benches/core_bench.py ff_m40c ff 1.98 -40 low
	$(PYTHON) benches/core_bench.py ff_1v62 ff 1.62 85 low
	$(PYTHON) benches/core_bench.py tt_1v62 tt 1.62 27
	$(PYTHON) benches/core_bench.py tt_1v98 tt 1.98 27
