# Sequencer flow configuration

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_LIB_DIR      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../rtl/seq.sv)
export SDC_FILE      = $(FLOW_CONFIG_DIR)/seq.sdc

# Repair at both extremes
# These are the kit's slowest and fastest views. They bracket the channel's
# slow_cold (ss, 1.62 V, 0 C) and fast_hot (ff, 1.98 V, 70 C) corners but for
# the 30 mV above the fast view's 1.95 V, which the hold margin covers.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fix the floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.5

export OR_SEED = 42

# The multi-threaded steps count every thread, and one is fast enough for
# about 100 cells.
export NUM_CORES ?= 1
