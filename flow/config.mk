# ============================================================================
# config.mk  ORFS settings of trim_ctrl on sky130hd
# ============================================================================
export DESIGN_NAME        = trim_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
KIT_LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# Timing-driven placement has nothing to gain at 20 kHz.
export GPL_TIMING_DRIVEN  = 0

# ----------------------------------------------------------------------------
# Finishing
# ----------------------------------------------------------------------------
# The static IR-drop analysis of the final report is left out. The block draws
# microamperes.
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =
