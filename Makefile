# python with the packages of requirements.txt; .ci/run makes build/venv
VENV ?= $(firstword $(wildcard build/venv .venv))
ifneq ($(VENV),)
export PATH := $(abspath $(VENV))/bin:$(PATH)
endif
export TMPDIR := /tmp
PYTHON := python3
CORNER ?= tt

.PHONY: all check test lane channel clean

all: gearbox

-include mk/*.mk

channel:
	$(PYTHON) channel/gen_channel.py

test: gearbox
	$(PYTHON) -m pytest -q tests benches/crossed
	$(MAKE) test-gearbox lint-logic

# the transistor lane at one corner, with its eye plots
lane: gearbox
	LANE_PLOTS=$(abspath doc/plots) signoff sim signoff/bagsel.toml lane --corner $(CORNER)

check: test
	signoff run signoff/bagsel.toml

clean:
	rm -rf build/signoff build/gearbox
