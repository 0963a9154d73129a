# =============================================================================
# Makefile                  Dinlo benches, sign-off and tests
# =============================================================================

CONFIG  ?= signoff/dinlo.toml
PYTHON_EXE ?= python3
BENCH   ?= dc
CORNER  ?= tt
RELEASE ?=
PLOTS   ?=
IENGAGE ?= 0,3u,8u
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
LEAVES  := dinlo_bias dinlo_ea dinlo_core dinlo_divider
GDS     := $(LEAVES:%=build/gds/%.gds)
MACRO   := build/gds/dinlo.gds
OSDI    := build/model/dinlo.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc step loop psrr startup ramp iq
# The step bench also carries the damping rows' partial steps and arrays;
# these hold it at the nominal step that the deck's parameters give.
AT_step = $(or $(shell python3 -m dinlo.step_deck),$(error the step deck gives no nominal step))

.PHONY: all venv sim regulator blocks droop-loop cload step-records datasheet plots signoff test check divider layout layout-png wire-loads model model-records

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

# Every run extracts the drawn core, so each target that simulates needs
# the layout, and the model's records need the compiled model as well.

# one bench at one corner, while designing
sim: venv $(GDS) $(MACRO)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the regulator's benches at the typical corner
regulator: venv $(GDS)
	signoff sim $(CONFIG) $(filter-out step,$(BENCHES)) --corner tt --at vdd=3.3 --at temp=27
	signoff sim $(CONFIG) step --corner tt --at vdd=3.3 --at temp=27 $(AT_step)
	signoff sim $(CONFIG) trim --corner tt --samples 2

# block testbenches at every corner and crossing, written to doc/blocks.rst
blocks: venv $(GDS)
	$(PYTHON) scripts/dinlo_blocks.py

divider:
	$(PYTHON) scripts/dinlo_divider_gen.py

# fast loop with the droop path held engaged, at tt and at 2.7 V hot and cold
droop-loop: venv $(GDS)
	signoff sim -j $(CORES) --out build/signoff/droop_loop/tt $(CONFIG) droop_loop \
	    --corner tt --at vdd=3.3 --at temp=27 --at iengage=$(IENGAGE)
	signoff sim -j $(CORES) --out build/signoff/droop_loop/slow $(CONFIG) droop_loop \
	    --corner slow --at vdd=2.7 --at temp=105 --at iengage=$(IENGAGE)
	signoff sim -j $(CORES) --out build/signoff/droop_loop/fast $(CONFIG) droop_loop \
	    --corner fast --at vdd=2.7 --at temp=-40 --at iengage=$(IENGAGE)

# pm_fast and undershoot over 0.5 nF to 4 nF, written to doc/cload.rst
cload: venv $(GDS)
	$(PYTHON) scripts/cload_sweep.py

# electrical characteristics of doc/datasheet.rst, after a whole signoff run
datasheet: venv $(GDS)
	@for bench in $(BENCHES); do \
	    at=""; [ $$bench = step ] && at="$(AT_step)"; \
	    signoff sim $(CONFIG) $$bench --corner tt --at vdd=3.3 --at temp=27 $$at || exit 1; \
	done
	$(PYTHON) scripts/datasheet_table.py

# undershoot, settle and ring against edge time and step size, written to
# doc/step_records.rst
step-records: venv $(GDS)
	$(PYTHON) scripts/step_records.py

# datasheet plots, doc/plot_*.png, each from its own runs in build/plots
plots: venv $(GDS)
	$(PYTHON) scripts/datasheet_plots.py $(PLOTS)

# -----------------------------------------------------------------------------
# Verilog-A model
# -----------------------------------------------------------------------------

model: $(OSDI)

$(OSDI): model/dinlo.va
	mkdir -p build/model
	openvaf model/dinlo.va -o $@

# sweeps on the model at tt, slow and fast, written to doc/model.rst and build/model
model-records: venv $(GDS) $(OSDI)
	$(PYTHON) scripts/model_records.py

# -----------------------------------------------------------------------------
# Layout of the four leaves and of the macro
# -----------------------------------------------------------------------------

# A planted layout fault patches a script and runs make layout, so the
# phony target always draws every leaf and then the top cell afresh. The
# top cell's script also writes the macro's LEF abstract, build/lef/dinlo.lef.
layout:
	@for cell in $(LEAVES) dinlo; do $(PYTHON_EXE) layout/$$cell.py || exit 1; done

build/gds/%.gds: layout/%.py layout/sg13.py
	$(PYTHON_EXE) $<

$(MACRO): $(GDS)

# capacitance that the top cell's wiring adds to each net between blocks,
# for the wrapper in spice/dinlo.spice
wire-loads: $(GDS) $(MACRO)
	signoff extract signoff/dinlo_top.toml dinlo
	signoff extract $(CONFIG) $(LEAVES)
	python3 scripts/top_wire_loads.py

layout-png: $(GDS) $(MACRO)
	@for cell in $(LEAVES) dinlo; do \
	    $(PYTHON_EXE) scripts/layout_png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q

# The configurations run side by side, each on its share of the cores in
# eighths, roughly as their CPU time divides (doc/design_notes.rst, 3.16).
# A configuration not named has one eighth. The shares add up to thirteen
# eighths, because the five drawn-block configurations end in the first
# third of the run and their cores then go back to the regulator's two.
# Each log is printed when its run ends.
CORES  ?= $(shell nproc)
SHARES := dinlo:5 dinlo_mismatch:3 dinlo_core:1 dinlo_top:1

signoff: venv $(GDS) $(MACRO)
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); share=1; \
	    for entry in $(SHARES); do \
	        [ "$${entry%%:*}" = "$$name" ] && share=$${entry#*:}; \
	    done; \
	    jobs=$$(( $(CORES) * share / 8 )); [ $$jobs -ge 1 ] || jobs=1; \
	    log=build/logs/$$name.signoff.log; \
	    signoff run $(RELEASE) -j $$jobs $$config > $$log 2>&1 & pids="$$pids $$!:$$log"; \
	done; status=0; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; cat $${entry#*:}; \
	done; exit $$status

# The open items are printed whatever the verdict.
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status
