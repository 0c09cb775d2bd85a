# -----------------------------------------------------------------------------
# config.mk   stock-flow settings for the logic on sky130hd
# -----------------------------------------------------------------------------
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = argyle_logic
export DESIGN_NICKNAME = argyle_logic
export PLATFORM        = sky130hd

# sources
export VERILOG_FILES        = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)/constraint.sdc

# ABC aims at fb, the faster clock. The flow would otherwise read the
# SDC's first -period, which is a Tcl variable there.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 45
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.65

# timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# The post-tree step sources the SDC again, and SDC_FILE is unset by then.
export ARGYLE_SDC = $(SDC_FILE)
