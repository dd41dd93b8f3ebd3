.PHONY: crossed test-crossed

CROSSED_CORNERS := ss_cold ff_hot_lowvdd ss_fastrc ff_slowrc
# driver_vhalf is the pad bench with the model's vhalf at half the corner's supply, which the
# pad bench itself takes from the parameter file of the process corner
CROSSED_BLOCKS := bias dll_range dll_pd dll_cp slicer vref_ladder serializer driver_vhalf gearbox deserializer \
                  dqs_receiver dqs_delay

# shortest bench of every block at the corners outside CI, 25 to 35 CPU minutes a corner
crossed: gearbox
	status=0; for corner in $(CROSSED_CORNERS); do \
		$(PYTHON) benches/crossed/run.py --corner $$corner $(addprefix --block ,$(CROSSED_BLOCKS)) \
			--dir run/crossed || status=1; \
	done; exit $$status

test-crossed:
	$(PYTHON) -m pytest -q benches/crossed
