.PHONY: pad driver

# ZQ calibration on the model against the replica at one corner, and the driver at its codes
pad: gearbox
	$(PYTHON) benches/pad_bench.py --corner $(CORNER) --dir run/pad_bench/$(CORNER)

# the driver's own benches: impedance against code, pad transient and admittance
driver: gearbox
	$(PYTHON) benches/driver/run_driver.py $(CORNER) --dir run/driver
