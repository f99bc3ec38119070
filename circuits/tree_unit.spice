.subckt tree_unit outp outn gp gn vcm on off vdd vss units=1

* A tree's units are one instance. mult makes the kit scale each device's mismatch
* with the area of all the units, as if each unit were drawn apart.

* pair, 2 um, 0.19 V left for the tail at ss
xm_pair_p outn gp on vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
xm_pair_n outp gn on vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}

* neutralizers, copies of the pair with the source on vdd, so they never conduct
xm_neutral_p outn gn vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
xm_neutral_n outp gp vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}

* dummy pair, copies of the pair
xm_dummy_p outn vcm off vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
xm_dummy_n outp vcm off vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}

.ends tree_unit
