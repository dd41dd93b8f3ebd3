.PHONY: clock-gate dll-idle

# the ser_clk gate with its enable toggled at seven phases of the clock, about 10 CPU s
clock-gate:
	$(PYTHON) benches/clock_gate/gate_bench.py --corner $(CORNER) --dir run/clock_gate_$(CORNER)

# the DLL from preset, then 1 us of idle with ser_clk gated and the wake (about 800 CPU s at ff_hot)
dll-idle: gearbox
	$(PYTHON) benches/dll_lock.py --corner $(CORNER) --no-wake --idle --dir run/dll_idle_$(CORNER)
