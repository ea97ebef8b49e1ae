# ============================================================================
# config.mk: OpenROAD flow settings for rowramp_ctrl
# ============================================================================
export DESIGN_NAME = rowramp_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/trip_latch.sv \
                       $(DESIGN_DIR)/../rtl/load_capture.sv \
                       $(DESIGN_DIR)/../rtl/rowramp_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# The stock reader stops at the function return in the Gray encoder.
export SYNTH_HDL_FRONTEND = slang

# ORFS would read the ABC target from the SDC in the SDC's nanoseconds. The
# target is the half period, because the paths between the two clock edges
# and those into the trip latches have half a period.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit has no views at the macro's 1.71 to 1.89 V and -20 to 85 C. Setup
# is taken at 1.60 V, the nearest supply below 1.71 V with a view, where
# ss_n40C_1v60 is slower than ss_100C_1v60. Hold is taken at both 1.95 V
# views, above 1.89 V, because the hot one can be the faster for some
# paths. The flow repairs the slow and the cold fast view, and rowramp.flow
# times the hot fast view on the routed design as well.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 40
# A stripe's via stack at the core edge sits within met3 spacing of the
# edge pins at a 1 um margin.
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The stock repair after the tree runs before the SDC's port delays can
# follow the tree. It is skipped here, and the hook that rowramp.flow writes
# into the work folder sources the SDC again with the tree built, then
# repairs.
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/post_cts.tcl
export ROWRAMP_SDC_FILE       = $(SDC_FILE)
