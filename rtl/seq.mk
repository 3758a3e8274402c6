# SEQUENCER
# Yosys's abc hangs in a long TMPDIR, so every Yosys run gets /tmp.
build/plf_seq.v: rtl/plf_seq.sv rtl/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/plf_seq_synth.log -c rtl/synth.tcl

build/plf_seq.sp: build/plf_seq.v rtl/spice_netlist.tcl
	tclsh rtl/spice_netlist.tcl build/plf_seq.v build/plf_seq.sp

# LOGIC BENCH
# plf_seq with the filter model at the typical corner's parameters. The testbench is compiled
# first, so that its timescale also holds for the RTL.
LOGIC_SOURCES = rtl/plf_top_tb.sv rtl/plf_seq.sv rtl/plf_filter_model.sv
LOGIC_RUN = vvp -n build/plf_top_tb.vvp +model_parameters=tests/cases/plf_filter_model_tt.par > build/plf_top_tb.log 2>&1

.PHONY: logic
logic:
	mkdir -p build
	iverilog -g2012 -o build/plf_top_tb.vvp $(LOGIC_SOURCES)
	$(LOGIC_RUN) || { cat build/plf_top_tb.log; exit 1; }
	grep -E '^(wake-up|high range|low range)' build/plf_top_tb.log
	grep '^failures = 0$$' build/plf_top_tb.log

# For signoff: prints the figure and fails only when the bench did not run to its end.
.PHONY: logic-figure
logic-figure:
	mkdir -p build
	iverilog -g2012 -o build/plf_top_tb.vvp $(LOGIC_SOURCES)
	$(LOGIC_RUN); grep -E '^failures = [0-9]+$$' build/plf_top_tb.log
