set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl
file mkdir $out

yosys read_liberty -lib $liberty
yosys read_slang rtl/wake_sequencer.sv
yosys synth -top wake_sequencer -flatten

# map to kit cells
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# only kit cells, one clock gate
yosys check -assert
yosys select -assert-none {t:$*}
yosys select -assert-count 1 t:sky130_fd_sc_hd__and2b_1
yosys stat -liberty $liberty

yosys write_json $out/wake_sequencer.json
yosys write_verilog -noattr $out/wake_sequencer.v
