# ------------------------------------------------------------------------------
# Makefile : lazslew buffer, benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  := build/venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/lazslew.toml

.PHONY: all main setup model test pytest signoff budget tolerance plots characteristics clean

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
# Behavioural model
# ------------------------------------------------------------------------------

model: build/model/lazslew.osdi

build/model/lazslew.osdi: model/lazslew.va
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Main job: acquisition and settling at tt, plotted
# ------------------------------------------------------------------------------

main: setup layout model
	$(PYTHON) doc/plots.py main

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: setup model
	$(PYTHON) -m pytest -q tests

signoff: setup layout model
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

.PHONY: layout

layout: build/gds/lazslew_core.gds build/gds/lazslew_bias.gds build/gds/lazslew.gds

CORE_CIRCUITS := circuits/lazslew_core.spice circuits/lazslew_wta.spice circuits/lazslew_load.spice circuits/lazslew_mirror.spice

# The kit's PCell library writes preprocessed modules under the temporary directory by fixed
# names, so two drawings at once (the planted faults) get a temporary directory of their own.
build/gds/lazslew_core.gds: layout/lazslew_core.py layout/drawing.py layout/schematic.py $(CORE_CIRCUITS)
	mkdir -p build/tmp
	TMPDIR=$(abspath build/tmp) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=$@ -r layout/lazslew_core.py

# A temporary directory of its own, so that make -j draws both blocks at once
build/gds/lazslew_bias.gds: layout/lazslew_bias.py layout/drawing.py layout/schematic.py circuits/lazslew_bias.spice
	mkdir -p build/tmp/bias
	TMPDIR=$(abspath build/tmp/bias) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=$@ -r layout/lazslew_bias.py

# top cell and its abstract, from the two drawn leaves
build/gds/lazslew.gds build/lef/lazslew.lef &: layout/lazslew.py build/gds/lazslew_core.gds build/gds/lazslew_bias.gds
	mkdir -p build/lef
	klayout -zz -rd gds=build/gds -rd output=build/gds/lazslew.gds -rd lef=build/lef/lazslew.lef -r layout/lazslew.py

# ------------------------------------------------------------------------------
# Design studies
# ------------------------------------------------------------------------------

budget: setup
	$(PYTHON) -m lazslew.budget

tolerance: setup layout model
	$(PYTHON) benches/tolerance.py

# doc/layout.png needs a Python with the klayout module
plots: setup layout model
	$(PYTHON) doc/plots.py
	$(or $(PYTHON_EXE),python3) doc/layout_plot.py

# Datasheet table from the last signoff run of each configuration
characteristics: setup
	$(PYTHON) doc/characteristics.py

# Extracted wiring of the budgeted nets
.PHONY: wiring

wiring: setup layout
	$(SIGNOFF) extract signoff/lazslew_core.toml lazslew_core
	$(PYTHON) layout/wiring.py

# Input-stage well capacitance added on S, outside CI
.PHONY: wellcap

wellcap: setup layout model
	$(SIGNOFF) extract signoff/lazslew_core.toml lazslew_core
	$(or $(PYTHON_EXE),python3) layout/well_cap.py

# Short benches at the crossings, outside CI
.PHONY: crossings

crossings: setup layout model
	$(PYTHON) -m lazslew.crossings

# Long records on the fitted model, outside CI
.PHONY: fft inl

fft: setup layout model
	$(PYTHON) doc/long_records.py fft

inl: setup layout model
	$(PYTHON) doc/long_records.py inl

clean:
	rm -rf build
