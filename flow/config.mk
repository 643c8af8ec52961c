# ----------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings, correction logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = clockpipe_correction
export DESIGN_NICKNAME    = clockpipe_correction
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/clockpipe_correction.sv
export SDC_FILE           = $(FLOW_DIR)/clockpipe_correction.sdc
export SYNTH_HDL_FRONTEND = slang

# The abc pass inside yosys's synth is skipped, so that the adder still holds
# whole full adders when the flow maps them to the kit's adder cells.
export SYNTH_ARGS         = -noabc

# floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# timing corners
# The stock flow repairs one corner unless both are listed.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# run
export OR_SEED            = 42
export NUM_CORES          = 2
