# alr_ctrl on sky130hd
export DESIGN_NAME     = alr_ctrl
export DESIGN_NICKNAME = alr_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ALR_ROOT)/rtl/alr_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ALR_ROOT)/flow/alr_ctrl.sdc

# Keep the SDC's path for the post-tree step
# ORFS unsets SDC_FILE after synthesis, so the step reads this name instead.
export ALR_SDC_FILE = $(ALR_ROOT)/flow/alr_ctrl.sdc

# Time and repair at both corners
ALR_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ALR_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ALR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.50

# Repair hold after the tree, against port budgets rebuilt on it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ALR_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.0

# Report each corner's worst slack
export POST_FINAL_REPORT_TCL = $(ALR_ROOT)/flow/corner_slack.tcl
