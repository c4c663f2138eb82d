# ------------------------------------------------------------
# config.mk  ORFS configuration of the test controller
# ------------------------------------------------------------
export DESIGN_NAME     = test_controller
export DESIGN_NICKNAME = test_controller
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/test_controller.sv
export SYNTH_HDL_FRONTEND = slang

# ORFS drops SDC_FILE before the clock tree step, so post_cts.tcl reads
# the constraints under a name of its own.
export CONTROLLER_SDC = $(DESIGN_DIR)/test_controller.sdc
export SDC_FILE       = $(CONTROLLER_SDC)

# ------------------------------------------------------------
# Corners
# ------------------------------------------------------------
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# ------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------
# Timing is repaired in post_cts.tcl instead, after the SDC is read
# again with the tree built, so that the repair sees the constraints as
# they stand on the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl

# The removal check of the shift and mode registers lost about 50 ps
# from the global route estimate to the extracted route, so hold is
# repaired with a margin well above that.
export HOLD_SLACK_MARGIN      = 0.25
export TNS_END_PERCENT        = 100

# ------------------------------------------------------------
# Tie cells
# ------------------------------------------------------------
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/tie_padding.tcl
