LANE_CODES ?= run/model_stage/$(CORNER)/codes.json

.PHONY: lane-by-hand lane-bring-up-by-hand lane-model-by-hand

# the transistor lane with the codes of an earlier model stage run, skipping the model stage
lane-by-hand: gearbox
	$(PYTHON) benches/lane.py --corner $(CORNER) --codes $(LANE_CODES) --dir run/lane/$(CORNER) --plots run/lane/plots

# the same with every block as its bring-up view
lane-bring-up-by-hand: gearbox
	$(PYTHON) benches/lane.py --corner $(CORNER) --codes $(LANE_CODES) --behavioural all --dir run/lane_bring_up

# the lane bench's DLL lock and model stage alone, printing the model's figures as the lane does
lane-model-by-hand: gearbox
	$(PYTHON) benches/lane.py --stage model --corner $(CORNER) --dir run/lane/model_$(CORNER) --plots run/lane/plots
