# ==============================================================================
# column.mk : critical-column d_cosim images
# ==============================================================================

COLUMN_COSIM_DIR      := build/cosim
COLUMN_CONTROLLER_RTL := rtl/startup_controller.sv
COLUMN_DRIVER_SRC     := benches/verilog/column_driver.sv
COLUMN_SWEEP_SRC      := benches/verilog/column_sweep.sv
COLUMN_IVERILOG_FLAGS := -g2012

.PHONY: cosim-column

# ------------------------------------------------------------------------------
# d_cosim images
# ------------------------------------------------------------------------------
# The driver goes first so that its timescale also covers the RTL, which
# carries none of its own.

cosim-column: $(COLUMN_COSIM_DIR)/column_driver.vvp $(COLUMN_COSIM_DIR)/column_sweep.vvp

$(COLUMN_COSIM_DIR)/column_driver.vvp: $(COLUMN_DRIVER_SRC) $(COLUMN_CONTROLLER_RTL)
	@mkdir -p $(COLUMN_COSIM_DIR)
	iverilog $(COLUMN_IVERILOG_FLAGS) -s column_driver -o $@ $(COLUMN_DRIVER_SRC) $(COLUMN_CONTROLLER_RTL)

$(COLUMN_COSIM_DIR)/column_sweep.vvp: $(COLUMN_SWEEP_SRC)
	@mkdir -p $(COLUMN_COSIM_DIR)
	iverilog $(COLUMN_IVERILOG_FLAGS) -s column_sweep -o $@ $(COLUMN_SWEEP_SRC)
