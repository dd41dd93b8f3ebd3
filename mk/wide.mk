.PHONY: wide-wires test-wide

# the DLL and serializer benches at every corner and the lane at ss with the wire loads of the DLL
# line and serializer doubled, into run/wide (about 11000 CPU seconds, three ngspice runs at once)
wide-wires: gearbox
	$(PYTHON) benches/wide_wires.py --dir run/wide --wire-factor 2.0 --jobs 3

test-wide:
	$(PYTHON) -m pytest -q tests/test_wide_wires.py tests/test_dll_settled.py
