.PHONY: flow test-flow flow-plot

# the logic through the kit's OpenROAD flow to a routed design, timed at the slow and fast corners
# (about 93 CPU minutes on four threads, 72 of them in detailed routing)
flow:
	$(PYTHON) flow/run.py --dir run/flow/bench

test-flow:
	$(PYTHON) -m pytest -q tests/test_flow.py

# the routed logic's picture from the last flow run's GDS
flow-plot:
	klayout -zz -rd gds=run/flow/bench/results/asap7/bagsel_logic/base/6_final.gds \
		-rd png=doc/plots/routed_logic.png -r flow/plot_routed.py
