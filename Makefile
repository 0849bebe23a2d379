# alrslope build and test

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/alrslope.toml
SIM := signoff sim $(CONFIG)
RUNS := build/runs

.PHONY: all build ctrl-triple cells-check demo test unit signoff pending clean

all: build

-include mk/ctrl.mk

build: ctrl ctrl-triple cells-check

# three controllers in one d_cosim library, for c2_shift
ctrl-triple: build/ctrl/alr_ctrl_triple.so

build/ctrl/alr_ctrl_triple.so: benches/include/alr_ctrl_triple.v rtl/alr_ctrl.sv
	rm -rf build/ctrl/alr_ctrl_triple_obj_dir $@
	mkdir -p build/ctrl
	cd build/ctrl && ngspice vlnggen $(abspath $^) > vlnggen_triple.log 2>&1 \
	  || { cat vlnggen_triple.log; exit 1; }
	test -f $@ || { cat build/ctrl/vlnggen_triple.log; echo "vlnggen wrote no library"; exit 1; }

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

unit: build ctrl-test ctrl-structure reset-test ctrl-selftest

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

test: unit pending signoff

clean:
	rm -rf build

# runs outside the sign-off
CORNERS := tt,slow,fast
.PHONY: sw-charge sw-ron ctrl-delay out-step phases
sw-charge: build
	$(SIM) sw_charge --corner $(CORNERS) -j 3

sw-ron: build
	$(SIM) sw_ron --corner $(CORNERS) -j 3

ctrl-delay: build
	$(SIM) ctrl_delay --corner slow

out-step: build
	$(SIM) out_step --corner $(CORNERS) -j 3

phases: build
	$(SIM) phases --corner $(CORNERS) -j 3
