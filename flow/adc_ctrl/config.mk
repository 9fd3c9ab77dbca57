# Paths count from this file, because the flow runs in its own folder.
ADC_CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ADC_CTRL_ROOT := $(abspath $(ADC_CTRL_DIR)/../..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = adc_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(ADC_CTRL_ROOT)/rtl/adc_ctrl.sv
export SDC_FILE      = $(ADC_CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs its typical library only unless both corners are listed.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5
