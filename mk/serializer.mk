.PHONY: bench-serializer

# lock, widths at 2 ps steps, the byte through the gearbox's cells and both wakes (25 to 40 CPU minutes a corner)
bench-serializer: gearbox
	$(PYTHON) benches/serializer_bench.py --corner $(CORNER) --dir run/serializer_$(CORNER)
