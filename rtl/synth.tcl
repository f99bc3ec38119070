set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl
file mkdir $out

# build and its lanes
set top wake_sequencer
if {[info exists ::env(SEQUENCER_TOP)]} {
  set top $::env(SEQUENCER_TOP)
}
set lanes [dict get {wake_sequencer 1 wake_sequencer_dual 2} $top]

yosys read_liberty -lib $liberty
yosys read_slang rtl/wake_sequencer.sv --top $top
yosys synth -top $top -flatten

# map to kit cells
# The isolation cells of the low-power flow also compute an OR, and abc takes
# them for the shared enables unless they are kept out, as the flow does. Cells
# of drive 0 are kept out too, so an OR output drives like a flop's.
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__*_0}
yosys dfflibmap {*}$avoid -liberty $liberty
yosys opt
yosys abc {*}$avoid -liberty $liberty
yosys opt_clean -purge

# only kit cells, one clock gate a lane
yosys check -assert
yosys select -assert-none {t:$*}
yosys select -assert-count $lanes t:sky130_fd_sc_hd__and2b_1
yosys stat -liberty $liberty

yosys write_json $out/$top.json
yosys write_verilog -noattr $out/$top.v
