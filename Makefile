# ==============================================================================
# Makefile : builds and checks of the indigo-latch macro
# ==============================================================================

HOST_PYTHON ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
CONFIG      := signoff/indigo_latch.toml

.PHONY: all netlists check-netlists macro test signoff crossings clean venv layout layout-png controller-flow

all: netlists xschem cosim cosim-column layout

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# The tests and tools run in a virtual environment under build/, made from
# requirements.txt, so that a fresh machine needs nothing installed by hand.

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include mk/xschem.mk
include mk/controller.mk
include mk/column.mk
include mk/crossings.mk
include mk/layout.mk
include mk/flow.mk
include mk/plots.mk

# ------------------------------------------------------------------------------
# Netlists above the leaf cells
# ------------------------------------------------------------------------------
# They are committed so that a reader sees them; check-netlists fails when
# the committed files differ from what the generator writes now.

netlists:
	$(HOST_PYTHON) tools/gen_netlists.py --out netlists

check-netlists:
	@rm -rf build/netlists
	$(HOST_PYTHON) tools/gen_netlists.py --out build/netlists
	diff -r netlists build/netlists

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

macro: all
	$(SIGNOFF) sim $(CONFIG) macro --corner typical

test: all venv check-netlists controller-test
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
