# ==============================================================================
# plots.mk : datasheet plots, tables and the access sweep
# ==============================================================================

PLOTS_DIR        := doc/plots
PLOTS_SCRIPTS    := tools/plots
PLOTS_RUN        := build/plots/column_typical
PLOTS_WAVES      := $(PLOTS_RUN)/spec/column/typical/column_waves.txt
ACCESS_RUN       := build/access_supply
ACCESS_CORNERS   := typical,slow
ACCESS_SUPPLIES  := 0.50,0.54,0.58,0.62,0.66,0.70
ACCESS_RECORD    := doc/records/access_supply.csv
ACCESS_COMMAND   := $(SIGNOFF) sim $(CONFIG) column --corner $(ACCESS_CORNERS) \
                    --at vdd=$(ACCESS_SUPPLIES) --samples 0 -j 2 --out $(ACCESS_RUN)
SIGNOFF_RUNS     ?= build/signoff/indigo_latch build/signoff/indigo_latch_read_path
DATASHEET_TABLES := doc/datasheet_tables.rst
COLUMN_INPUTS    := $(CONFIG) benches/column.sp $(wildcard benches/include/column_*.spice) \
                    $(wildcard netlists/*.spice) $(wildcard cells/*.spice) \
                    $(XSCHEM_NETLISTS) $(LAYOUT_GDS) $(COLUMN_COSIM_DIR)/column_driver.vvp

.PHONY: plots access-supply datasheet-tables error-probability

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
# The column run at typical is kept under build/ and rerun only when one of
# its inputs changes. The commit is taken before the run, so that an edit
# made while it runs is not credited to it.

plots: $(PLOTS_WAVES) venv
	$(PYTHON) $(PLOTS_SCRIPTS)/read_write.py --run $(PLOTS_RUN) --corner typical \
	    --out $(PLOTS_DIR)/read_write_typical.png
	$(PYTHON) $(PLOTS_SCRIPTS)/calibration.py --run $(PLOTS_RUN) --corner typical \
	    --out $(PLOTS_DIR)/calibration_typical.png
	$(PYTHON) $(PLOTS_SCRIPTS)/access_supply.py --record $(ACCESS_RECORD) \
	    --out $(PLOTS_DIR)/access_supply.png

$(PLOTS_WAVES): $(COLUMN_INPUTS)
	@commit=$$(git describe --always --dirty --abbrev=7) && \
	$(SIGNOFF) sim $(CONFIG) column --corner typical --samples 0 -j 1 --out $(PLOTS_RUN) && \
	printf 'config = %s\ncommit = %s\n' $(CONFIG) $$commit > $(PLOTS_RUN)/run.stamp
	@test -s $@ || { echo "plots: no $@" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Read access against supply
# ------------------------------------------------------------------------------
# Outside CI: twelve column runs, two at a time, about 20 minutes. signoff
# exits non-zero when a read fails at a low supply, which is a result here,
# so its status is ignored and the recorder fails instead on any run that is
# missing from the sweep.

access-supply: $(COLUMN_INPUTS) venv
	@mkdir -p build
	@commit=$$(git describe --always --dirty --abbrev=7); \
	$(ACCESS_COMMAND) > $(ACCESS_RUN).log 2>&1; \
	echo "signoff sim exited $$? (log in $(ACCESS_RUN).log)"; \
	$(PYTHON) $(PLOTS_SCRIPTS)/access_supply_record.py --run $(ACCESS_RUN) \
	    --corners $(ACCESS_CORNERS) --supplies $(ACCESS_SUPPLIES) --commit $$commit \
	    --command "$(strip $(ACCESS_COMMAND))" --out $(ACCESS_RECORD)
	$(PYTHON) $(PLOTS_SCRIPTS)/access_supply.py --record $(ACCESS_RECORD) \
	    --out $(PLOTS_DIR)/access_supply.png

# ------------------------------------------------------------------------------
# Datasheet tables
# ------------------------------------------------------------------------------
# From the two configurations of one `signoff run`, by default those of
# `make signoff` and the read-path run beside it under build/signoff.

datasheet-tables:
	$(HOST_PYTHON) tools/datasheet_tables.py $(SIGNOFF_RUNS) --access $(ACCESS_RECORD) \
	    --out $(DATASHEET_TABLES)

# ------------------------------------------------------------------------------
# Model bit-error probability
# ------------------------------------------------------------------------------
# Drawn from the model testbench's curves of a whole signoff run of the main
# configuration in the clone at SIGNOFF_ROOT (by default this one).

SIGNOFF_ROOT ?= .

error-probability: venv
	$(PYTHON) $(PLOTS_SCRIPTS)/error_probability.py --root $(SIGNOFF_ROOT) \
	    --out $(PLOTS_DIR)/error_probability.png
