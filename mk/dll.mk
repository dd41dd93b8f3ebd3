.PHONY: dll-lock dll-range dll-blocks

# the DLL from preset and from D = T -+ 40 ps, with the model's figures (about 15 CPU minutes at ss)
dll-lock: gearbox
	$(PYTHON) benches/dll_lock.py --corner $(CORNER) --model --dir run/dll_lock_$(CORNER)

# the line's range at vctrl = vdd and 0 in both bands, from rest (about 2 CPU minutes)
dll-range:
	$(PYTHON) benches/dll_lock.py --corner $(CORNER) --range --dir run/dll_range_$(CORNER)

# the loop's block benches: pump currents, steps, hold and preset; line delay against vctrl; bias
dll-blocks:
	$(PYTHON) benches/dll_cp/run_dll_cp.py --corners $(CORNER) --dir run/dll_cp_$(CORNER)
	$(PYTHON) benches/dll_line/sweep.py --corner $(CORNER) --lock --dir run/dll_line_$(CORNER)
	$(PYTHON) benches/bias/run_bias.py --corners $(CORNER) --dir run/bias_$(CORNER)
