# ORFS configuration of the row sequencer on sky130hd

export SEQUENCER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(SEQUENCER_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_DIR)/sequencer.sdc

# Floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 5 5 115 115
export PLACE_DENSITY = 0.5

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
