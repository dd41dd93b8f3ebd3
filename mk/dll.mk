.PHONY: dll-lock dll-range dll-blocks

# the DLL from preset and from D = T -+ 40 ps, with the model's figures (about 15 CPU minutes at ss)
dll-lock: gearbox
	$(PYTHON) benches/dll_lock.py --corner $(CORNER) --model --dir run/dll_lock_$(CORNER)

# the line's range at vctrl = vdd and at its slow end in both bands, from rest (about 2 CPU minutes);
# the slow end is vctrl = 0, or the lowest level that passes a clock where 0 passes none, as in
# band 0 with WIRE_FACTOR=2.0 (about 8 CPU minutes more at ss)
dll-range:
	$(PYTHON) benches/dll_lock.py --corner $(CORNER) --range $(if $(WIRE_FACTOR),--wire-factor $(WIRE_FACTOR)) \
		--dir run/dll_range_$(CORNER)$(if $(WIRE_FACTOR),_wire_factor_$(WIRE_FACTOR))

# the loop's block benches: pump currents, steps, hold and preset; line delay against vctrl; bias
dll-blocks:
	$(PYTHON) benches/dll_cp/run_dll_cp.py --corners $(CORNER) --dir run/dll_cp_$(CORNER)
	$(PYTHON) benches/dll_line/sweep.py --corner $(CORNER) --lock --dir run/dll_line_$(CORNER)
	$(PYTHON) benches/bias/run_bias.py --corners $(CORNER) --dir run/bias_$(CORNER)
