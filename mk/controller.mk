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

# ------------------------------------------------------------------------------
# Self-checking bench and reset test
# ------------------------------------------------------------------------------
# Both are sign-off benches. A run prints its figure and exits 0 whatever the
# count, so that a failing figure is judged rather than taken for a crash; it
# exits non-zero only when Icarus fails or the figure line is missing.

CONTROLLER_SIM_DIR   ?= build/controller
CONTROLLER_MODEL     := benches/verilog/macro_model.sv
CONTROLLER_SIM_FLAGS := -g2012 -Wall -Wno-timescale
CONTROLLER_RUNS      := controller-bench controller-reset

.PHONY: $(CONTROLLER_RUNS)

controller-bench: CONTROLLER_FIGURE := failures
controller-reset: CONTROLLER_FIGURE := unknowns

$(CONTROLLER_RUNS): controller-%:
	@mkdir -p $(CONTROLLER_SIM_DIR)
	iverilog $(CONTROLLER_SIM_FLAGS) -s controller_$* -o $(CONTROLLER_SIM_DIR)/controller_$*.vvp \
	    benches/verilog/controller_$*.sv $(CONTROLLER_MODEL) $(CONTROLLER_RTL)
	vvp -n $(CONTROLLER_SIM_DIR)/controller_$*.vvp > $(CONTROLLER_SIM_DIR)/controller_$*.log; \
	    status=$$?; \
	    cat $(CONTROLLER_SIM_DIR)/controller_$*.log; \
	    test $$status -eq 0 || exit 1; \
	    grep -q '^$(CONTROLLER_FIGURE) = [0-9][0-9]*$$' $(CONTROLLER_SIM_DIR)/controller_$*.log \
	        || { echo "controller_$*: no $(CONTROLLER_FIGURE) line" >&2; exit 1; }
