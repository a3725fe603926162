# mr_ctrl on the stock asap7 platform
export PLATFORM = asap7
export DESIGN_NAME = mr_ctrl
export DESIGN_NICKNAME = mr_ctrl

SOURCE_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(sort $(wildcard $(SOURCE_DIR)/rtl/*.sv))
export SDC_FILE = $(SOURCE_DIR)/constraint.sdc
export MR_CONSTRAINTS = $(SOURCE_DIR)/constraint.sdc

# The RTL is SystemVerilog, which Yosys reads through its built-in slang frontend
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Timing repair
# The stock repair after the tree is replaced by post_cts.tcl, which first moves the port
# budgets to the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SOURCE_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 10
export TNS_END_PERCENT = 100
