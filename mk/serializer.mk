.PHONY: bench-serializer bench-half-speed serializer-timing band-change test-serializer

# ngspice runs at once in each bench (1 or 2), and where the runs go
SERIALIZER_JOBS ?= 2
SERIALIZER_RUNS ?= run

# runs $(2) into folder $(1), keeping its output in $(1)/figures.txt, failures too, and its exit status
record = mkdir -p $(1) && { $(2) --jobs $(SERIALIZER_JOBS) --dir $(1) > $(1)/figures.txt 2>&1; status=$$?; cat $(1)/figures.txt; \
	echo "exit status $$status" >> $(1)/figures.txt; exit $$status; }

# the serializer bench as sign-off runs it: its own lock and the 8 Gb/s widths (900 CPU s at ff)
bench-serializer: gearbox
	$(call record,$(SERIALIZER_RUNS)/serializer_$(CORNER),$(PYTHON) benches/serializer_bench.py --corner $(CORNER))

# the half_speed bench as sign-off runs it: preset and lock in band 1, then the 4 Gb/s widths
# (700 CPU s at ff, 980 at ss)
bench-half-speed: gearbox
	$(call record,$(SERIALIZER_RUNS)/half_speed_$(CORNER),$(PYTHON) benches/half_speed_bench.py --corner $(CORNER))

# outside sign-off: the byte's setup and hold at ck6 through the gearbox's cells at 8 Gb/s and the
# DLL's wakes from D = T -+ 40 ps, after the bench's own lock and widths
serializer-timing: gearbox
	$(call record,$(SERIALIZER_RUNS)/serializer_timing_$(CORNER),$(PYTHON) benches/serializer_bench.py --corner $(CORNER) --byte-timing --wakes)

# outside sign-off: the band change from a lock at 1 GHz, the relock at 500 MHz and the 4 Gb/s widths
# from it, with the byte through the gearbox's cells at 4 Gb/s (1400 CPU s at ff)
band-change: gearbox
	$(call record,$(SERIALIZER_RUNS)/band_change_$(CORNER),$(PYTHON) benches/half_speed_bench.py --corner $(CORNER) --band-change --byte-timing)

test-serializer:
	$(PYTHON) -m pytest -q tests/test_serializer_bench.py tests/test_half_speed_bench.py benches/serializer_block
