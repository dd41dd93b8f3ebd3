MODEL_PARTS ?= slicer,ladder,deserializer,driver,strobe,dll,serializer
MODEL_DLL_BANDS ?= 0,1

.PHONY: model-params

# the link model's parameters at one corner from block runs; MODEL_BASE names a parameter file for the
# fields of the parts left out of MODEL_PARTS, and for band 1 of the DLL with MODEL_DLL_BANDS=0
model-params:
	$(PYTHON) benches/characterise.py --corner $(CORNER) --parts $(MODEL_PARTS) --dll-bands $(MODEL_DLL_BANDS) \
		--dir run/characterise $(if $(MODEL_BASE),--base $(MODEL_BASE)) --out run/characterise/model_$(CORNER).json
