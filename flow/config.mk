# ----------------------------------------------------------------------------
# config.mk   ORFS design configuration of tb_ctrl
# ----------------------------------------------------------------------------
ROOT    := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ============================================================================
# Design
# ============================================================================
export DESIGN_NAME        = tb_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT)/rtl/tb_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ROOT)/flow/tb_ctrl.sdc
export NUM_CORES          = 2

# ============================================================================
# Corners
# ============================================================================
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ============================================================================
# Floorplan
# ============================================================================
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# The resizer's own choice of port buffer is a delay cell
# (clkdlybuf4s15_1), which puts most of a nanosecond into the pump clock.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ============================================================================
# Timing repair
# ============================================================================
# Repair after the tree runs in the hook, once the SDC has been read again
# against the built tree. The hook finds the SDC under a name of its own,
# because the flow clears SDC_FILE before that stage.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROOT)/flow/post_cts.tcl
export TB_CTRL_SDC            = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL   = $(ROOT)/flow/padding.tcl
export PRE_CTS_TCL            = $(ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(ROOT)/flow/padding.tcl
