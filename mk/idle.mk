.PHONY: clock-gate dll-idle

# the ser_clk gate with its enable toggled at seven phases of the clock, about 10 CPU s
clock-gate:
	$(PYTHON) benches/clock_gate/gate_bench.py --corner $(CORNER) --dir run/clock_gate_$(CORNER)

# the idle bench: the loop settled from the line's open-loop lock point, 1 us of idle with ser_clk
# gated and the pump held, then the wake
dll-idle:
	$(PYTHON) benches/idle_bench.py --corner $(CORNER) --dir run/idle_$(CORNER)
