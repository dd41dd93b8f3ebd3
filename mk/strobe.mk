.PHONY: strobe-path bench-dqs-receiver bench-dqs-delay bench-vref-ladder

# the strobe path at one corner, as the model and the lane take it (CORNER=ss for another corner)
strobe-path: gearbox
	$(PYTHON) benches/strobe_path.py --corner $(CORNER)

# block benches over corners, each a few tens of CPU minutes
bench-dqs-receiver: gearbox
	$(PYTHON) benches/dqs_receiver/sweep.py

bench-dqs-delay:
	$(PYTHON) benches/dqs_delay/sweep.py

bench-vref-ladder:
	$(PYTHON) benches/vref_ladder/sweep.py --corners tt,ss,ff
