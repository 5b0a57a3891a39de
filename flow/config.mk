# ----------------------------------------------------------------------------
# config.mk - ORFS configuration of hinro_ctrl on sky130hd
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ----------------------------------------------------------------

export DESIGN_NAME        = hinro_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/hinro_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/hinro_ctrl.sdc

# ---- Corners ---------------------------------------------------------------

# The kit has no ss or ff file inside 1.71 to 1.89 V, so each corner takes
# the nearest file beyond it. At 1.60 V the -40 C file is slower than the
# 100 C one on the mapped cells (by 1 to 13 %, temperature inversion), so it
# stands for the slow end of 0 to 85 C. The -40 C, 1.95 V file has the
# shortest register delays of the ff set and stands for the fast end.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.2

# ---- Floorplan -------------------------------------------------------------

# The core must span a met4 and a met5 strap of the stock grid (27 um pitch).
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# ---- Run -------------------------------------------------------------------

export NUM_CORES            = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_reports.tcl
