# Calibration logic in the stock flow

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = karvane_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/logic/karvane_cal.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# Give the synthesis period in ps
# The flow reads it from the SDC's text and finds none where create_clock takes a Tcl variable.
export ABC_CLOCK_PERIOD_IN_PS = 56610

# Repair at both corners
# Left alone, the flow repairs at its typical Liberty only.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
