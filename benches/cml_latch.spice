.subckt cml_latch dp dn clk clkb qp qn vdd vss

* tail bias
* about 50 uA into the diode at tt
xrbias vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=12
xmdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 mA, 10 times the diode
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clock steering
* 8 um switches the whole tail with 0.3 V a side
xmtrack track clk tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmhold hold clkb tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* 8 um, the lane latch
xminp qn dp track vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xminn qp dn track vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* regeneration pair
* 4 um, loop gain above 1 at 0.5 mA
xmregp qn qp hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmregn qp qn hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads
* about 800 Ohm, 0.4 V swing
xrlp vdd qp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrln vdd qn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
.ends cml_latch
