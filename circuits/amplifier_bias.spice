.subckt amplifier_bias ib_amp nbias vdd vss

* shared diode, 200 uA, short so ib_amp settles fast
xm_diode ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 100 uA into the nmos diode, half the diode
xm_feed nbias ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nmos diode for every amplifier tail, placed between the amplifiers
xm_ndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends amplifier_bias
