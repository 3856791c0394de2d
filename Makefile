# ------------------------------------------------------------------------------
# Makefile : lazslew buffer, benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  := build/venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/lazslew.toml

.PHONY: all main setup test pytest signoff budget tolerance plots clean

all: main

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

# numpy, scipy, pytest and matplotlib come from PyPI into a venv of the clone
setup: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: acquisition and settling at tt
# ------------------------------------------------------------------------------

main: setup layout
	$(SIGNOFF) sim $(CONFIG) acquire --corner tt
	$(SIGNOFF) sim $(CONFIG) settle --corner tt

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

.PHONY: layout

layout: build/gds/lazslew_core.gds

build/gds/lazslew_core.gds: layout/lazslew_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=$@ -r layout/lazslew_core.py

# ------------------------------------------------------------------------------
# Design studies
# ------------------------------------------------------------------------------

budget: setup
	$(PYTHON) -m lazslew.budget

tolerance: setup layout
	$(PYTHON) benches/tolerance.py

# doc/layout.png needs a Python with the klayout module
plots: setup layout
	$(PYTHON) doc/plots.py
	$(or $(PYTHON_EXE),python3) doc/layout_plot.py

# Extracted wiring of the budgeted nets
.PHONY: wiring

wiring: setup layout
	$(SIGNOFF) extract signoff/lazslew_core.toml lazslew_core
	$(PYTHON) layout/wiring.py

# Short benches at the crossings, outside CI
.PHONY: crossings

crossings: setup layout
	$(PYTHON) -m lazslew.crossings

clean:
	rm -rf build
