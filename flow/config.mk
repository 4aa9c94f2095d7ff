# =============================================================================
# config.mk   ORFS design configuration of grifo_ctrl
# =============================================================================

GRIFO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = grifo_ctrl
export DESIGN_NICKNAME = grifo_ctrl
export PLATFORM        = sky130hd

# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

export VERILOG_FILES      = $(filter-out %/grifo_mash_cosim.sv,$(wildcard $(GRIFO_ROOT)/rtl/*.sv))
export SDC_FILE           = $(GRIFO_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the coarse pass maps adders to ripple chains
export SYNTH_ARGS = -noabc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan, placement and repair
# -----------------------------------------------------------------------------

# Port buffers of drive 2, because buffer_ports otherwise picks a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.50
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# Placement follows wire length only, because its timing passes cost most of
# the flow's CPU time and the repairs after the clock tree close the paths
export GPL_TIMING_DRIVEN = 0

export FASTROUTE_TCL = $(GRIFO_ROOT)/flow/fastroute.tcl
export POST_CTS_TCL  = $(GRIFO_ROOT)/flow/post_cts.tcl
