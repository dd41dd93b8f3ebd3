.PHONY: hold hold-fault

# the DLL's block runs open-loop at one corner, then the model's DLL through 1 us of idle and its
# wake (40 to 80 CPU s)
hold:
	$(PYTHON) benches/hold_bench.py --corner $(CORNER) --dir run/hold/$(CORNER)

# the same on a copy of the tree with the charge pump's planted hold fault, which must print
# model_wake_phase_error_ps outside +-5 ps; each corner has a copy of its own
HOLD_FAULT = run/hold_fault/$(CORNER)
hold-fault:
	mkdir -p $(HOLD_FAULT)/tree
	rsync -a --delete --exclude /run/ --exclude /build/venv/ ./ $(HOLD_FAULT)/tree/
	cd $(HOLD_FAULT)/tree && patch -p1 < tests/faults/dll_cp_hold_wrong_sense.patch
	cd $(HOLD_FAULT)/tree && $(PYTHON) benches/hold_bench.py --corner $(CORNER) --dir $(abspath $(HOLD_FAULT))/bench
