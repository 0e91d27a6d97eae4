# -----------------------------------------------------------------------------
# config.mk : OpenROAD flow configuration of the logic on sky130hd
# -----------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = glostrobe_ctrl
export DESIGN_NICKNAME    = glostrobe_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Work and results
export WORK_HOME ?= $(ROOT_DIR)/build/flow
export NUM_CORES ?= 4

# Corners
# The kit's Liberty stops at 100 C, so the slow corner is ss at 100 C and 1.60 V, below the
# product's 1.71 V, and the fast corner ff at -40 C and 1.95 V, above its 1.89 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# Timing repair
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.25
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export GLOSTROBE_SDC          = $(FLOW_DIR)/constraint.sdc
