.PHONY: slicer-offset test-slicer

# the slicer's offset over the 30 mismatch seeds at one corner, about 2 CPU minutes
slicer-offset:
	$(PYTHON) benches/slicer_bench.py --corner $(CORNER) --dir run/slicer_offset_$(CORNER)

test-slicer:
	$(PYTHON) -m pytest -q tests/test_slicer_bench.py
