# ==============================================================================
# xschem.mk : leaf cell netlists from the xschem schematics
# ==============================================================================

PDK_ROOT        ?= /opt/pdk
XSCHEM          ?= xschem
XSCHEM_DIR      := xschem
XSCHEM_RC       := $(XSCHEM_DIR)/xschemrc
XSCHEM_OUT      := build/xschem
XSCHEM_HOME     := $(or $(HOME),$(abspath $(XSCHEM_OUT)/home))
XSCHEM_CELLS    := dice_cell up_shifter boost
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_OUT)/%.spice)

.PHONY: xschem

# ------------------------------------------------------------------------------
# Leaf cell netlists
# ------------------------------------------------------------------------------
# Some runs exit 1 with no netlist when HOME has no .xschem folder, and some
# fail when ten or more start within one second unless undo stays in memory,
# so the rule makes the folder and sets undo_type. With no HOME at all xschem
# crashes, hence the fallback folder under build/.
#
# Paths are absolute because xschem looks a relative file name up on its
# library path before the working folder.
#
# A missing symbol leaves only a comment in the netlist and exit status 0, so
# the rule checks for that as well as for the .subckt line.

xschem: $(XSCHEM_NETLISTS)

$(XSCHEM_OUT)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/%.sym $(XSCHEM_RC)
	@mkdir -p $(XSCHEM_OUT) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	HOME=$(XSCHEM_HOME) PDK_ROOT=$(PDK_ROOT) $(XSCHEM) -n -s -q -x \
	    --rcfile $(abspath $(XSCHEM_RC)) --tcl 'set undo_type memory' \
	    -o $(abspath $(XSCHEM_OUT)) $(abspath $<) \
	    || { rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ 2>/dev/null \
	    || { echo "xschem: no .subckt $* in $@" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 \
	    || { echo "xschem: missing symbol in $<" >&2; rm -f $@; exit 1; }
