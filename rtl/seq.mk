# SEQUENCER
# Yosys's abc hangs in a long TMPDIR, so every Yosys run gets /tmp.
build/plf_seq.v: rtl/plf_seq.sv rtl/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/plf_seq_synth.log -c rtl/synth.tcl

build/plf_seq.sp: build/plf_seq.v rtl/spice_netlist.tcl
	tclsh rtl/spice_netlist.tcl build/plf_seq.v build/plf_seq.sp

# The testbench is compiled first, so that its timescale also holds for the RTL.
.PHONY: logic
logic:
	mkdir -p build
	iverilog -g2012 -o build/plf_seq_tb.vvp rtl/plf_seq_tb.sv rtl/plf_seq.sv
	vvp -n build/plf_seq_tb.vvp > build/plf_seq_tb.log 2>&1 || { cat build/plf_seq_tb.log; exit 1; }
	grep '^failures = 0$$' build/plf_seq_tb.log

# For signoff: prints the figure and fails only when the bench did not run to its end.
.PHONY: logic-figure
logic-figure:
	mkdir -p build
	iverilog -g2012 -o build/plf_seq_tb.vvp rtl/plf_seq_tb.sv rtl/plf_seq.sv
	vvp -n build/plf_seq_tb.vvp > build/plf_seq_tb.log 2>&1; grep -E '^failures = [0-9]+$$' build/plf_seq_tb.log
