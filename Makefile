# alrslope build and test

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/alrslope.toml
SIM := signoff sim $(CONFIG)
RUNS := build/runs

.PHONY: all build cells-check layout layout-png demo test unit script-test flow signoff pending clean model model-sim

all: build

-include mk/ctrl.mk

build: ctrl model cells-check layout

# compile the real-number model and its driver (run_model.sh also recompiles when stale)
MODEL_SOURCES := model/alr_model_run.sv model/alr_model.sv rtl/alr_ctrl.sv
model: build/model/alr_model_run.vvp
build/model/alr_model_run.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(MODEL_SOURCES)

# the specification's inputs through the model with ideal parameters
model-sim: model
	model/run_model.sh tests/cases/model/ideal.params tests/cases/model/specified.inputs build/model/specified.out
	@cat build/model/specified.out

# draw every drawn cell, one script a cell over layout/primitives.py
PYTHON_EXE ?= python3
LAYOUT_SCRIPTS := layout/alr_integrator.py layout/alr_c2.py layout/alr_bias.py layout/alr_comparator.py layout/alr_phases.py
layout:
	@mkdir -p build/layout
	@for script in $(LAYOUT_SCRIPTS); do $(PYTHON_EXE) $$script build/layout || exit 1; done

# the committed pictures of the drawn cells
layout-png:
	@for script in $(LAYOUT_SCRIPTS); do $(PYTHON_EXE) $$script build/layout --png doc/layout || exit 1; done

# check the generated C2 netlists against their generator
cells-check:
	@mkdir -p build/cells
	@$(PYTHON) cells/gen_c2.py build/cells >/dev/null
	@for n in 32 40 48; do \
	  cmp -s build/cells/alr_c2_$$n.spice cells/alr_c2_$$n.spice \
	    || { echo "cells/alr_c2_$$n.spice differs from cells/gen_c2.py's output"; exit 1; }; \
	done
	@echo "C2 netlists match their generator"

demo: build
	@$(SIM) conv_q3 --corner tt --samples 0 -j 1

unit: build script-test ctrl-test ctrl-bench ctrl-structure reset-test ctrl-selftest

# tests of the project's own measurement scripts
script-test:
	$(PYTHON) tests/test_shift.py
	$(PYTHON) tests/test_sweep.py
	$(PYTHON) tests/test_coupling.py
	$(PYTHON) tests/test_gate_coupling.py
	$(PYTHON) tests/test_model.py
	$(PYTHON) tests/test_flow.py
	$(PYTHON) tests/test_model_bench.py

# the controller through ORFS, into build/flow
flow:
	flow/run_flow.sh

# both configurations at once, the drawn cells' log printed after the converter's
signoff: build
	@signoff run signoff/alrslope_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); converter=$$?; \
	wait $$core; drawn=$$?; \
	echo; cat build/signoff_core.log; \
	[ $$converter -eq 0 ] && [ $$drawn -eq 0 ]

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

test: unit pending signoff

clean:
	rm -rf build

# runs outside the sign-off
CORNERS := tt,slow,fast
RUNS := signoff sim benches/runs.toml
.PHONY: sw-charge sw-ron ctrl-delay out-step phases cmp-hold ctrl-cosim crossings conv-ref conv-top conv-sweep plots
sw-charge: build
	$(RUNS) sw_charge --corner $(CORNERS) -j 3

out-step: build
	$(RUNS) out_step --corner $(CORNERS) -j 3

ctrl-delay: build
	$(RUNS) ctrl_delay --corner slow

cmp-hold: build
	$(RUNS) cmp_hold --corner $(CORNERS) -j 3

ctrl-cosim: build
	$(RUNS) ctrl_cosim --corner tt

sw-ron: build
	$(SIM) sw_ron --corner $(CORNERS) -j 3

phases: build
	$(SIM) phases --corner $(CORNERS) -j 3

# block benches at the crossings of the specification's ranges
CROSSINGS := ss_hot,ff_cold,ff_hot_low,ss_rc_low,ff_rc_high
CROSSING_BENCHES := bias_start ota_ac ota_loop ota_slew sw_ron sw_leak phases cmp_speed
crossings: build
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 5 || exit 1; \
	done

# conv_q3 at reltol 1e-5, the reference for the sign-off's tolerances (about an hour a corner)
conv-ref: build
	$(RUNS) conv_q3_ref --corner $(CORNERS) -j 3

# conversions over the range at each corner, at the sign-off's settings and bypass-free at
# reltol 1e-5, side by side (SWEEP_JOBS conversions at once in each corner, hours of CPU)
SWEEP_JOBS ?= 2
conv-sweep: build
	SWEEP_JOBS=$(SWEEP_JOBS) $(RUNS) conv_sweep --corner $(CORNERS) -j 3

# one conversion near full scale with VR at 0.35 V, where S_x's leak is largest
conv-top: build
	$(RUNS) conv_top --corner fast

# the datasheet's plots: one conversion from a run of conv_wave at tt, and the model at slow
WAVE_RUN := build/signoff/runs.sim.conv_wave/spec/conv_wave/tt
plots: build
	$(RUNS) conv_wave --corner tt
	$(PYTHON) doc/plot_conversion.py $(WAVE_RUN)/build/plots/conv_wave.txt doc/plots/conversion.png
	$(SIM) model --corner slow
	$(PYTHON) doc/plot_model.py build/signoff/alrslope.sim.model/spec/model/slow/command.log \
	  "Model at slow (ss, 1.62 V, -20 C)" doc/plots/model_slow.png
