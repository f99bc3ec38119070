* supply, reference and bias for a block run on its own
vdd vdd 0 {vdd}
iref_ref ref_gate 0 50u
xref_diode ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias iref vdd vdd ib_rx ib_filter nbias pbias vdd 0 bias_gate
xbias_lane nbias pbias vdd vdd ib_amp ib_mod ib_buf vdd 0 bias_lane
* the filter branch, which no block deck uses
rfilter vdd ib_filter 10k
* wire estimates as in the macro
cw_ib_amp ib_amp 0 15f
cw_ib_mod ib_mod 0 15f
cw_ib_buf ib_buf 0 15f
.csparam supply={vdd}
.csparam freq_hz={freq}
