# ==============================================================================
# layout.mk : drawn read-path leaves and their picture
# ==============================================================================

PDK_ROOT     ?= /opt/pdk
PYTHON_EXE   ?= python3
MAGIC        ?= magic
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYER_FILE   := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
LAYOUT_DIR   := build/gds
LAYOUT_CELLS := precharge sense_amp sense_xor up_shifter
LAYOUT_GDS   := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
LAYOUT_PNG   := doc/read_path_layout.png

.PHONY: layout layout-png

# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------
# One Magic run draws all four leaves. Magic waits for commands when a script
# stops early, so standard input is closed.

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/read_path.tcl
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_GDS)
	GDS_DIR=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	    layout/read_path.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 \
	    || { cat $(LAYOUT_DIR)/magic.log >&2; exit 1; }
	@for gds in $(LAYOUT_GDS); do \
	    test -s $$gds || { echo "layout: no $$gds" >&2; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/read_path_png.py --gds $(LAYOUT_DIR) --layers $(LAYER_FILE) \
	    --out $(LAYOUT_PNG)
