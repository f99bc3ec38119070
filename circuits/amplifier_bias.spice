.subckt amplifier_bias ib_amp nbias vdd vss

* The pmos diode and feed are standard-Vt. In power-down ib_amp sits at vdd, and an lvt
* feed leaked about 0.24 uA at ff and 100 C, which the amplifier tails copied 42 times.
* shared diode, 200 uA, short so ib_amp settles fast
* 18 um, not 20, since the diode sits at a higher Vsd than the feed and the buffer tail
* and a 20 um diode left them about 10% short
xm_diode ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
* 100 uA into the nmos diode
xm_feed nbias ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nmos diode for every amplifier tail, placed between the amplifiers
xm_ndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends amplifier_bias
