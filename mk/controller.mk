# ==============================================================================
# controller.mk : startup controller and d_cosim harness builds
# ==============================================================================

COSIM_DIR            := build/cosim
CONTROLLER_RTL       := rtl/startup_controller.sv
DRIVER_SRC           := benches/verilog/macro_driver.sv
STUB_SRC             := benches/verilog/macro_stub.sv
CONTROLLER_TB        := tests/cases/controller_tb.sv
COSIM_IVERILOG_FLAGS := -g2012

.PHONY: cosim controller-test

# ------------------------------------------------------------------------------
# d_cosim image
# ------------------------------------------------------------------------------
# The driver goes first so that its timescale also covers the RTL, which
# carries none of its own.

cosim: $(COSIM_DIR)/macro_driver.vvp

$(COSIM_DIR)/macro_driver.vvp: $(DRIVER_SRC) $(CONTROLLER_RTL)
	@mkdir -p $(COSIM_DIR)
	iverilog $(COSIM_IVERILOG_FLAGS) -s macro_driver -o $@ $(DRIVER_SRC) $(CONTROLLER_RTL)

# ------------------------------------------------------------------------------
# Icarus test on the behavioural stand-in
# ------------------------------------------------------------------------------

controller-test: $(COSIM_DIR)/controller_tb.vvp
	vvp -n $<

$(COSIM_DIR)/controller_tb.vvp: $(DRIVER_SRC) $(CONTROLLER_RTL) $(STUB_SRC) $(CONTROLLER_TB)
	@mkdir -p $(COSIM_DIR)
	iverilog $(COSIM_IVERILOG_FLAGS) -s controller_tb -o $@ $(DRIVER_SRC) $(CONTROLLER_RTL) $(STUB_SRC) $(CONTROLLER_TB)
