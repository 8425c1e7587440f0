# seq on the stock flow

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)
SEQ_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
SEQ_PERIOD_NS ?= 50
export SEQ_PERIOD_NS

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk 'BEGIN { print $(SEQ_PERIOD_NS) * 1000 }')

# Floorplan
# The platform's power rings and TopMetal1 straps need a 100 um core in a 160 um die,
# far more room than the cells of seq take.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 30 30 130 130

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The kit's Liberty limits every net to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cell grid
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl
