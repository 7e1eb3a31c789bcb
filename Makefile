# dob-change-column build and checks

PYTHON ?= python3
CONFIG := signoff/column.toml
CORNER ?= tt

.PHONY: all setup tables rtl layout pictures curves test check signoff crossings scene modes sequencer flow lint clean

all: rtl tables layout

setup: build/setup.done

build/setup.done: pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p build && touch $@

# The sizing tables are built in build/tables/, and sign-off holds the committed copies in tables/
# equal to them, so copy them over after a cell or the kit changes
tables: build/tables/done

build/tables/done: tables/make_gmid.py tables/make_comparator_delay.py $(wildcard cells/*.spice)
	mkdir -p build/tables
	$(PYTHON) tables/make_gmid.py --out build/tables
	$(PYTHON) tables/make_comparator_delay.py --out build/tables/comparator_delay.csv
	touch $@

# The co-simulation wrapper at its defaults, with the active row last in the frame, and with an exposure
# change between 240 and 16 rows on its second control bit for the mode-change benches
COSIM_SOURCES := rtl/sequencer.sv tb/sequencer_cosim.sv
COSIM_ROW239 := -Psequencer_cosim.ACTIVE_ROW=239 -Psequencer_cosim.IDLE_ROW=0
COSIM_MODES := -Psequencer_cosim.EXPOSURE=240 -Psequencer_cosim.CHANGED_EXPOSURE=16

rtl: build/rtl/sequencer_cosim.vvp build/rtl/sequencer_cosim_row239.vvp build/rtl/sequencer_modes_row0.vvp \
	build/rtl/sequencer_modes_row239.vvp

build/rtl/sequencer_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(COSIM_SOURCES)

build/rtl/sequencer_cosim_row239.vvp: $(COSIM_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall $(COSIM_ROW239) -o $@ $(COSIM_SOURCES)

build/rtl/sequencer_modes_row0.vvp: $(COSIM_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall $(COSIM_MODES) -o $@ $(COSIM_SOURCES)

build/rtl/sequencer_modes_row239.vvp: $(COSIM_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall $(COSIM_MODES) $(COSIM_ROW239) -o $@ $(COSIM_SOURCES)

# Every block script writes build/gds/CELL.gds; devices.py and picture.py are helpers, not cells
LAYOUT_SCRIPTS := $(filter-out layout/devices.py layout/picture.py,$(wildcard layout/*.py))

layout: setup
	mkdir -p build/gds
	set -e; for script in $(LAYOUT_SCRIPTS); do $(PYTHON) $$script build/gds; done

# The layout pictures in doc/, through the klayout module of the EDA Python
PYTHON_EXE ?= /opt/eda/bin/python3
pictures: layout
	$(PYTHON_EXE) layout/picture.py build/gds/pixel.gds doc/pixel.png
	$(PYTHON_EXE) layout/picture.py build/gds/slice.gds doc/slice.png --width 300

# The datasheet's curves in doc/, from the extracted layout, outside CI (curves/curves.toml)
curves: layout
	$(PYTHON) -m pip install -q -e ".[doc]"
	signoff run curves/curves.toml --out build/signoff/curves
	$(PYTHON) curves/plot.py

lint:
	verilator --lint-only -Wall rtl/sequencer.sv

# The sequencer's testbench and reset test, and its stock OpenROAD flow, as the sign-off runs them
sequencer: setup
	$(PYTHON) -m dobcol.sequencer_bench build/sequencer

flow:
	$(PYTHON) flow/run_flow.py build/flow

test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/: the column (kind models) and one for each drawn cell (kind analog)
CONFIGS := $(filter-out signoff/dev_%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

# The project's test command: the measurement tests, then the whole sign-off
check: test signoff

# The drawn cells' configurations run beside the column's, which sets the time. Each log is printed
# whole once all have finished, and any verdict other than PASS or OPEN fails the target.
signoff: rtl tables layout
	mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; echo; \
	done; \
	exit $$status

# Each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md)
crossings: rtl layout
	signoff run crossings/crossings.toml

# Whole column at one corner, with the decoded events and DDS outputs of every frame
scene: setup rtl layout
	signoff sim $(CONFIG) scene --corner $(CORNER)
	@cat build/signoff/column.sim.scene/spec/scene/$(CORNER)/post.log 2>/dev/null || \
		find build/signoff/column.sim.scene -name 'run.log' -exec tail -n 20 {} \;

# One change of exposure each way, the active row first and last in the frame, at typical, outside CI
modes: setup rtl layout
	signoff sim $(CONFIG) modes_row0 modes_row239 --corner tt --at shorten=0,1 -j 4 --out build/signoff/modes
	@for log in build/signoff/modes/spec/modes_*/*/post.log; do echo "== $$log"; cat $$log; done

clean:
	rm -rf build tests/cases/written
