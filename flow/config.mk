# Stock-flow settings for the code gating block drive
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = drive
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/drive.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The stock grid's TopMetal straps need a core 60 um wide, so a grid of our own
# on Metal1, Metal4 and Metal5 holds the block to the size of its few cells.
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export DIE_AREA = 0 0 40 40
export CORE_AREA = 7 7 33 33
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cell grid, so we lay them on the cells' pitches.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill only, because decaps would add their gate leakage to the power-down current.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Every pin's load and driver is known and stated in the SDC, so port buffers would add
# only devices, delay and leakage to the transistor benches.
export DONT_BUFFER_PORTS = 1

export OR_SEED = 7
