# dob-change-column build and checks

PYTHON ?= python3
CONFIG := signoff/column.toml
CORNER ?= tt

.PHONY: all setup tables rtl test check signoff scene lint clean

all: rtl tables

setup: build/setup.done

build/setup.done: pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p build && touch $@

tables:
	$(PYTHON) tables/make_gmid.py
	$(PYTHON) tables/make_comparator_delay.py

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv tb/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/sequencer.sv tb/sequencer_cosim.sv

lint:
	verilator --lint-only -Wall rtl/sequencer.sv

test: setup
	$(PYTHON) -m pytest -q tests

# The project's test command: the measurement tests, then the whole sign-off
check: test rtl
	signoff run $(CONFIG)

signoff: rtl
	signoff run $(CONFIG)

# Whole column at one corner, with the decoded events and DDS outputs of every frame
scene: setup rtl
	signoff sim $(CONFIG) scene --corner $(CORNER)
	@cat build/signoff/column.sim.scene/spec/scene/$(CORNER)/post.log 2>/dev/null || \
		find build/signoff/column.sim.scene -name 'run.log' -exec tail -n 20 {} \;

clean:
	rm -rf build tests/cases/written
