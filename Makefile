# ==============================================================================
# Makefile : builds and checks of the indigo-latch macro
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/indigo_latch.toml

.PHONY: all netlists check-netlists macro test signoff clean

all: netlists xschem cosim cosim-column

include mk/xschem.mk
include mk/controller.mk
include mk/column.mk

# ------------------------------------------------------------------------------
# Netlists above the leaf cells
# ------------------------------------------------------------------------------
# They are committed so that a reader sees them; check-netlists fails when
# the committed files differ from what the generator writes now.

netlists:
	$(PYTHON) tools/gen_netlists.py --out netlists

check-netlists:
	@rm -rf build/netlists
	$(PYTHON) tools/gen_netlists.py --out build/netlists
	diff -r netlists build/netlists

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

macro: all
	$(SIGNOFF) sim $(CONFIG) macro --corner typical

test: all check-netlists controller-test
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
