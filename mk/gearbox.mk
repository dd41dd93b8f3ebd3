FLOW_HOME ?= /opt/orfs/flow
GEARBOX_NLDM := $(FLOW_HOME)/platforms/asap7/lib/NLDM
GEARBOX_LIBS := $(foreach lib,AO_LVT_TT_nldm_211120 INVBUF_LVT_TT_nldm_220122 OA_LVT_TT_nldm_211120 \
                  SEQ_LVT_TT_nldm_220123 SIMPLE_LVT_TT_nldm_211120,build/gearbox/lib/asap7sc7p5t_$(lib).lib)

.PHONY: gearbox test-gearbox bench-gearbox

# the whole gearbox for the benches that clock both paths, and each path as a leaf of its own
# for the lane's halves
GEARBOX_VIEWS := $(foreach top,gearbox gearbox_write gearbox_read,build/gearbox/$(top).sp)

gearbox: $(GEARBOX_VIEWS)

# typical-corner lvt liberty, unzipped where the kit ships it gzipped
build/gearbox/lib/%.lib: $(GEARBOX_NLDM)/%.lib.gz
	mkdir -p $(@D)
	gunzip -c $< > $@

build/gearbox/lib/%.lib: $(GEARBOX_NLDM)/%.lib
	mkdir -p $(@D)
	cp $< $@

build/gearbox/gearbox.json build/gearbox/gearbox_write.json build/gearbox/gearbox_read.json: \
		build/gearbox/%.json: logic/gearbox.sv flow/gearbox_synth.tcl $(GEARBOX_LIBS)
	mkdir -p $(@D)
	GEARBOX_LIB_DIR=build/gearbox/lib GEARBOX_OUT_DIR=build/gearbox GEARBOX_TOP=$* TMPDIR=/tmp \
		yosys -q -l build/gearbox/$*_synth.log -c flow/gearbox_synth.tcl

$(GEARBOX_VIEWS): build/gearbox/%.sp: build/gearbox/%.json logic/write_spice.py
	$(PYTHON) logic/write_spice.py --top $* $< $@

test-gearbox:
	$(PYTHON) -m pytest -q logic/tests benches/gearbox \
		benches/serializer_block/test_setup_hold.py benches/serializer_block/test_byte_feed.py

# the cell netlist in ngspice, two to eight CPU minutes a corner (BAND=half for 4 Gb/s)
BAND ?= full
bench-gearbox: gearbox
	$(PYTHON) benches/gearbox/check_netlist.py --corner $(CORNER) --band $(BAND) --dir run/gearbox/netlist_$(CORNER)_$(BAND)
