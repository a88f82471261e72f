# ----------------------------------------------------------------------------
# config.mk    Stock OpenROAD flow settings for the calibrator
# ----------------------------------------------------------------------------

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PDK_ROOT    ?= /opt/pdk

# design
export DESIGN_NAME           = calibrator
export PLATFORM              = sky130hd
export CALIBRATOR_SOURCE    ?= $(abspath $(FLOW_FOLDER)/../logic/calibrator.sv)
export VERILOG_FILES         = $(CALIBRATOR_SOURCE)
export SDC_FILE              = $(FLOW_FOLDER)/constraint.sdc

# Liberty corners
LIBERTY_FOLDER               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES        = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
export SYNTH_ARGS            = -noabc

# floorplan and placement
export DIE_AREA              = 0 0 100 100
export CORE_AREA             = 10 10 90 90
export PLACE_DENSITY         = 0.50

# timing repair and reports
export HOLD_SLACK_MARGIN     = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/corner_slack.tcl

# run
export NUM_CORES             = 2
export OR_SEED               = 1
