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

# A dozen cells need far less, but the stock grid's TopMetal straps need a core this wide.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cell grid, so we lay them on the cells' pitches.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decaps placed after detailed routing collide with the routes, so fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 7
