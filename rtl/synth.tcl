set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cells with extra supply pins or no place in a plain netlist
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *sparecell* -dont_use *clkdly*}

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/plf_seq.sv
yosys hierarchy -check -top plf_seq

# SYNTHESIS
yosys synth -top plf_seq -flatten
yosys dfflibmap -liberty $liberty {*}$avoid
yosys opt
yosys abc -liberty $liberty {*}$avoid
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# CLOCK INPUT BUFFER
# The clock arrives with 5 ns edges through 1 kOhm, beyond the flip-flops' characterised
# slew, and at transistor level the counter then loses cycles. A clkbuf_4 sharpens the
# edge before it fans out.
yosys cd plf_seq
yosys rename clk clk_core
yosys delete -input w:clk_core
yosys add -input clk 1
yosys connect -set clk_core clk
yosys cd ..
yosys insbuf -buf sky130_fd_sc_hd__clkbuf_4 A X

# OUTPUT BUFFERS
# Each output drives analog switch gates across the filter, so the driving cell's net is
# renamed and a buf_2 is placed between it and the port. Re-adding the ports in order
# keeps the port list as the RTL has it.
yosys cd plf_seq
foreach port {pd pd_n pre pre_n preset preset_n ready} {
  yosys rename $port ${port}_core
  yosys delete -output w:${port}_core
  yosys add -output $port 1
  yosys connect -set $port ${port}_core
}
yosys cd ..
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean

# CHECK AND WRITE
yosys check -assert
yosys stat -liberty $liberty
file mkdir build
yosys write_verilog -noattr -noexpr build/plf_seq.v
