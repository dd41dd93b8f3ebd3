.PHONY: model-burst

# a write burst through the model's channel from ideal drivers: solve time, eye and margin estimate
model-burst:
	$(PYTHON) benches/write_burst.py --corner $(CORNER)
