# ==============================================================================
# config.mk : ORFS design configuration of the controller
# ==============================================================================

SATVO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = controller
export DESIGN_NICKNAME    = controller
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SATVO_ROOT)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SATVO_ROOT)/flow/controller.sdc

# SDC_FILE is no longer set when the post-CTS script runs.
export CONTROLLER_SDC     = $(SATVO_ROOT)/flow/controller.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow cold fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION      = 35
export PLACE_DENSITY         = 0.55
export PRE_FLOORPLAN_TCL     = $(SATVO_ROOT)/flow/floorplan.tcl
export POST_GLOBAL_PLACE_TCL = $(SATVO_ROOT)/flow/place.tcl

# The weakest buffer in the library is a delay cell, which buffer_ports would
# otherwise put on every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# The tree is built from pin clk alone. Each clock gate then drives its bit's
# DAC register and DN flag straight, where the builder would add levels and a
# delay line to balance them.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets -clk_nets clk

export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SATVO_ROOT)/flow/post_cts.tcl

# Pin swaps and gate clones reconnect the gates on cmp, which is held from
# repair, and stop the flow with ODB-0373.
export SKIP_PIN_SWAP          = 1
export SKIP_GATE_CLONING      = 1
