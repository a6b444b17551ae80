# ==============================================================================
# config.mk : sky130hd flow settings of the start-up controller
# ==============================================================================

CONTROLLER_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
SC_HD_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = startup_controller
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CONTROLLER_FLOW)/../rtl/startup_controller.sv
export SDC_FILE           = $(CONTROLLER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Both corners are repaired together, since the stock flow otherwise closes
# timing at typical alone.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------
# The core is sized on the synthesised cells. The buffers that the flow then
# puts on all 66 ports double the cell area, so 18% here ends near 39%.

export CORE_UTILIZATION  = 18
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.1
