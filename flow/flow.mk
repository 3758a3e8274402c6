# SEQUENCER FLOW
# The stock OpenROAD flow routes plf_seq into build/flow from a clean start, then each corner
# is timed in a session of its own on 6_final.odb and measure/flow.tcl prints the figures.
# Only the figures reach standard output. A failed step, a time-out or a missing report fails
# the target with none printed.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK = $(CURDIR)/build/flow
FLOW_STEM = sky130hd/plf_seq/base
FLOW_MAKE = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) PDK_ROOT=$(PDK_ROOT)
FLOW_MINUTES = 8
TIMING_MINUTES = 1

.PHONY: flow
flow:
	rm -rf build/flow
	mkdir -p build/flow
	cd build/flow && timeout $(FLOW_MINUTES)m $(FLOW_MAKE) finish > flow.log 2>&1 \
	    || { tail -20 flow.log >&2; echo "flow: FAILED, see build/flow/flow.log" >&2; exit 1; }
	for corner in slow fast; do \
	    rm -f build/flow/logs/$(FLOW_STEM)/timing_$$corner.log; \
	    (cd build/flow && TIMING_CORNER=$$corner timeout $(TIMING_MINUTES)m $(FLOW_MAKE) run \
	        RUN_SCRIPT=$(CURDIR)/flow/timing.tcl RUN_LOG_NAME_STEM=timing_$$corner > timing_$$corner.out 2>&1) \
	        || { echo "flow: timing at $$corner FAILED, see build/flow/timing_$$corner.out" >&2; exit 1; }; \
	done
	tclsh measure/flow.tcl build/flow/logs/$(FLOW_STEM)/timing_slow.log \
	    build/flow/logs/$(FLOW_STEM)/timing_fast.log \
	    build/flow/reports/$(FLOW_STEM)/5_route_drc.rpt build/flow/logs/$(FLOW_STEM)/5_2_route.log
