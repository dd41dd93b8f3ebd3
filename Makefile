# python with the packages of requirements.txt; .ci/run makes build/venv
VENV ?= $(firstword $(wildcard build/venv .venv))
ifneq ($(VENV),)
export PATH := $(abspath $(VENV))/bin:$(PATH)
endif
export TMPDIR := /tmp
PYTHON := python3
CORNER ?= tt

.PHONY: all check test lane lane-bring-up channel plots kit clean

all: gearbox kit

-include mk/*.mk

# kit cells with devices named for ngspice's OSDI loader, for design runs outside signoff
kit: build/kit/asap7sc7p5t_28_L_n.sp

build/kit/asap7sc7p5t_28_L_n.sp: benches/bench_common.py
	mkdir -p $(dir $@)
	$(PYTHON) -c "import sys; sys.path.insert(0, 'benches'); import bench_common; open('$@', 'w').write(bench_common.kit_cells_text())"

channel:
	$(PYTHON) channel/gen_channel.py

test: gearbox
	$(PYTHON) -m pytest -q tests
	$(MAKE) test-gearbox

# the transistor lane at one corner, with its eye plots
lane: gearbox
	signoff sim signoff/bagsel.toml lane --corner $(CORNER)
	$(PYTHON) benches/plot_lane.py build/signoff/bagsel.sim.lane doc/plots

# the lane with every block as its bring-up view
lane-bring-up: kit gearbox
	$(PYTHON) benches/lane.py --corner $(CORNER) --behavioural all --dir run/lane_bring_up

check: test
	signoff run signoff/bagsel.toml

clean:
	rm -rf build/signoff build/gearbox build/kit
