# Controller build and checks

CTRL_BUILD   := build/ctrl
CTRL_SOURCES := rtl/alr_ctrl_cosim.v rtl/alr_ctrl.sv
CTRL_LIBRARY := $(CTRL_BUILD)/alr_ctrl_cosim.so

.PHONY: ctrl ctrl-test ctrl-bench ctrl-structure reset-test ctrl-selftest ctrl-check ctrl-clean

ctrl: $(CTRL_LIBRARY)

# Build the d_cosim library with Verilator
# vlnggen names the library after the .v wrapper, and it quits without an
# error status, so the rule checks for the library itself.
$(CTRL_LIBRARY): $(CTRL_SOURCES)
	rm -rf $(CTRL_BUILD)/alr_ctrl_cosim_obj_dir $@
	mkdir -p $(CTRL_BUILD)
	cd $(CTRL_BUILD) && ngspice vlnggen $(abspath $(CTRL_SOURCES)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(CTRL_BUILD)/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }

ctrl-test:
	tests/ctrl/run_bench.sh

# the bench exits 0 with failures counted, so the count is checked here
ctrl-bench:
	@mkdir -p build/ctrl_bench
	tests/ctrl/ctrl_bench.sh > build/ctrl_bench/make.log; status=$$?; \
	  grep -v '^ctrl_bench: ramp' build/ctrl_bench/make.log; \
	  [ $$status -eq 0 ] && grep -q '^failures = 0$$' build/ctrl_bench/make.log

ctrl-structure:
	tests/ctrl/check_structure.sh

reset-test:
	tests/ctrl/reset_test.sh

ctrl-selftest:
	tests/ctrl/selftest.sh

ctrl-check: ctrl ctrl-test ctrl-bench ctrl-structure reset-test ctrl-selftest

ctrl-clean:
	rm -rf $(CTRL_BUILD)
