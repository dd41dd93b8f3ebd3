.PHONY: model-stage model-bathtub

# blocks measured, link model built, the logic brought up on it with the model's wakes after an idle,
# at one corner; codes and the model's figures
model-stage: gearbox
	$(PYTHON) benches/model_stage.py --corner $(CORNER) --dir run/model_stage/$(CORNER) --plots run/model_stage/plots

# the bathtub of the model's write from the folder of that run
model-bathtub:
	$(PYTHON) benches/bathtub.py run/model_stage/$(CORNER) --out run/model_stage/plots
