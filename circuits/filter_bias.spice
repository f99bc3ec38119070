.subckt filter_bias ib_filter vdd vss

* pmos diode for the harmonic filter's buffer tail
* The same device as the amplifier diode, so the 200 um tail copies it about 10:1. It is
* standard-Vt like the tail, which then stays off with its gate at vdd in power-down.
xm_diode ib_filter ib_filter vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16

.ends filter_bias
