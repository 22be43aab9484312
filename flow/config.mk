# SLATO qualifier flow settings

SLATO_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SLATO_ROOT := $(patsubst %/,%,$(dir $(SLATO_FLOW_DIR)))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = slato_qual
export PLATFORM = sky130hd

export VERILOG_FILES = $(SLATO_ROOT)/digital/slato_qual.sv
export SDC_FILE = $(SLATO_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time at both Liberty extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the die small
export DIE_AREA = 0 0 40 40
export CORE_AREA = 4 4 36 36
export PLACE_DENSITY = 0.5

# Run every tool on one thread
export NUM_CORES = 1

# Count unrouted nets into the route metrics
export POST_DETAIL_ROUTE_TCL = $(SLATO_FLOW_DIR)/unrouted.tcl
