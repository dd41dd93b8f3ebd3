LOGIC_SOURCES := $(addprefix logic/,prbs6_gen.sv prbs6_sync_check.sv burst_check.sv zq_search.sv lock_detect.sv \
                   run_tracker.sv bagsel_ctrl.sv)

.PHONY: lint-logic test-logic bench-logic

lint-logic:
	verilator --lint-only -Wall --top-module bagsel_ctrl $(LOGIC_SOURCES)
	verilator --lint-only -Wall --top-module bagsel_logic $(LOGIC_SOURCES) logic/gearbox.sv logic/bagsel_logic.sv

test-logic: lint-logic
	$(PYTHON) -m pytest -q logic/tests/test_bagsel_*.py

# every case of tests/cases/logic_*.json on the model and the reset test, about three CPU minutes
bench-logic:
	$(PYTHON) logic/bench/run.py --dir run/logic/bench

