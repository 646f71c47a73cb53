# =============================================================================
# config.mk          ORFS configuration of the controller
# =============================================================================

# Paths follow this file, so the flow runs from any clone.
KEDRI_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KEDRI_ROOT     := $(abspath $(KEDRI_FLOW_DIR)/..)
KEDRI_LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = kedri_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(KEDRI_ROOT)/rtl/kedri_ctrl.sv
export SDC_FILE           = $(KEDRI_FLOW_DIR)/kedri_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Timing repair sees both corners, so hold is fixed where it is shortest.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KEDRI_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KEDRI_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# -----------------------------------------------------------------------------
# Repair
# -----------------------------------------------------------------------------
# The flow repairs without the sign-off derate, so hold is overfixed by
# 100 ps to cover the 5 % early and late derate of the judging run.

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.20

# The platform's own GDS of these two delay buffers breaks licon.8a in
# Magic, while the PDK's copy is clean, so repair is kept away from them.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1
