# ======================================================================
# config.mk   register pipeline, OpenROAD-flow-scripts design
# ======================================================================

export DESIGN_NAME     = pipeline
export DESIGN_NICKNAME = pipeline
export PLATFORM        = kadet

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLATFORM_DIR  = $(abspath $(BLOCK_DIR)/../platform/kadet)
export VERILOG_FILES = $(BLOCK_DIR)/pipeline.v
export SDC_FILE      = $(BLOCK_DIR)/pipeline.sdc

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1

# The RTL buffers its own ports, and timing-driven placement would
# remove those buffers first.
export DONT_BUFFER_PORTS  = 1
export GPL_TIMING_DRIVEN  = 0
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/antenna.tcl

export OR_SEED = 1
