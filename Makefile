# =============================================================================
# Makefile                  Dinlo benches, sign-off and tests
# =============================================================================

CONFIG  ?= signoff/dinlo.toml
PYTHON_EXE ?= python3
BENCH   ?= dc
CORNER  ?= tt
RELEASE ?=
PLOTS   ?=
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc step loop psrr startup ramp iq

.PHONY: all venv sim regulator blocks cload datasheet plots signoff test check divider layout layout-png model model-records

all: check

# -----------------------------------------------------------------------------
# Python
# -----------------------------------------------------------------------------

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest matplotlib

venv: $(PYTHON)

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

# one bench at one corner, while designing
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the regulator's benches at the typical corner
regulator: venv
	signoff sim $(CONFIG) $(BENCHES) --corner tt --at vdd=3.3 --at temp=27
	signoff sim $(CONFIG) trim --corner tt --samples 2

# block testbenches at every corner and crossing, written to doc/blocks.rst
blocks: venv
	$(PYTHON) scripts/dinlo_blocks.py

divider:
	$(PYTHON) scripts/dinlo_divider_gen.py

# pm_fast and undershoot over 0.5 nF to 4 nF, written to doc/cload.rst
cload: venv
	$(PYTHON) scripts/cload_sweep.py

# electrical characteristics of doc/datasheet.rst, after a whole signoff run
datasheet: venv
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --at vdd=3.3 --at temp=27 || exit 1; \
	done
	$(PYTHON) scripts/datasheet_table.py

# datasheet plots, doc/plot_*.png, each from its own runs in build/plots
plots: venv
	$(PYTHON) scripts/datasheet_plots.py $(PLOTS)

# -----------------------------------------------------------------------------
# Verilog-A model
# -----------------------------------------------------------------------------

model:
	mkdir -p build/model
	openvaf model/dinlo.va -o build/model/dinlo.osdi

# sweeps on the model at tt, slow and fast, written to doc/model.rst and build/model
model-records: venv model
	$(PYTHON) scripts/model_records.py

# -----------------------------------------------------------------------------
# Core layout
# -----------------------------------------------------------------------------

layout:
	$(PYTHON_EXE) layout/dinlo_core.py

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/dinlo_core.gds doc/dinlo_core_layout.png

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q

# The configurations run side by side, so the core's runs fill the cores
# that the regulator's last runs leave idle. Each log is printed when its
# run ends.
signoff: venv
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	    log=build/logs/$$(basename $$config .toml).signoff.log; \
	    signoff run $(RELEASE) $$config > $$log 2>&1 & pids="$$pids $$!:$$log"; \
	done; status=0; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; cat $${entry#*:}; \
	done; exit $$status

# The open items are printed whatever the verdict.
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status
