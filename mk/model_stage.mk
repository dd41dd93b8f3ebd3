.PHONY: model-stage

# blocks measured, link model built and the logic brought up on it at one corner; codes and model figures
model-stage:
	$(PYTHON) benches/model_stage.py --corner $(CORNER) --dir run/model_stage/$(CORNER) --plots run/model_stage/plots
