export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/decoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit has no 0 or 85 c views of the cells, so these two bracket 1.62 to 1.98 v and 0 to 85 c
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# repair
export HOLD_SLACK_MARGIN = 0.1
