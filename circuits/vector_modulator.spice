.subckt vector_modulator ip in qp qn c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 outp outn ib vdd vss

* sign buffers
* Both sets of polarity switches take their gates from equal inverters, 4 um nfets
* against about 0.3 pF of switch gate, so each gate is held at ac ground. With c9 on one
* set and a minimum inverter on the other, the gates of the weak side followed the clock
* and every negative code lagged by about 0.55 deg.
xmsignp9 c9b c9 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsignn9 c9b c9 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtruep9 c9t c9b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtruen9 c9t c9b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsignp4 c4b c4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsignn4 c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtruep4 c4t c4b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtruen4 c4t c4b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code inverters
* minimum size, the code is static, hvt for leakage in power-down
xminvp0 c0b c0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn0 c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvp1 c1b c1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn1 c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvp2 c2b c2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn2 c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvp3 c3b c3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn3 c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvp5 c5b c5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn5 c5b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvp6 c6b c6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn6 c6b c6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvp7 c7b c7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn7 c7b c7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminvp8 c8b c8 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn8 c8b c8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail diode
* one unit of 100 uA, narrower than a unit tail to make up for its higher Vds
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 ad=6.38 as=6.38 pd=44.58 ps=44.58
* wire estimate
cib ib vss 20f

* dummy gate level
* 20 kOhm each, light against the input drive
xrcm_ip ip vcm vss sky130_fd_pr__res_high_po w=0.35 l=21
xrcm_in in vcm vss sky130_fd_pr__res_high_po w=0.35 l=21
xrcm_qp qp vcm vss sky130_fd_pr__res_high_po w=0.35 l=21
xrcm_qn qn vcm vss sky130_fd_pr__res_high_po w=0.35 l=21
* 200 fF, 2 ns with the resistors
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* loads
* 213 Ohm at ss, 1.5 mA a side gives 1.3 V
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.1
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.1
* wire estimate
cwp outp vss 10f
cwn outn vss 10f

* I polarity selector
* 48 um, about 200 Ohm on, so the tree gate load moves the phase little
xmisel1 ip c9t igp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmisel2 in c9t ign vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmisel3 ip c9b ign vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmisel4 in c9b igp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
* wire estimate
cigp igp vss 5f
cign ign vss 5f

* I tree of 1
* tail, 24 um a unit
xmi1tail tail_i1 ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* steering, 4 um a unit for a 30 mV drop
xmi1on on_i1 c5 tail_i1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1off off_i1 c5b tail_i1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum size, hvt, holds the idle pair source at vdd so the idle pair cannot rectify the input
xmi1park on_i1 c5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* units
xunits_i1 outp outn igp ign vcm on_i1 off_i1 vdd vss tree_unit units=1

* I tree of 2
* tail, 24 um a unit
xmi2tail tail_i2 ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* steering, 4 um a unit for a 30 mV drop
xmi2on on_i2 c6 tail_i2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2off off_i2 c6b tail_i2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* minimum size, hvt, holds the idle pair source at vdd so the idle pair cannot rectify the input
xmi2park on_i2 c6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* units
xunits_i2 outp outn igp ign vcm on_i2 off_i2 vdd vss tree_unit units=2

* I tree of 4
* tail, 24 um a unit
xmi4tail tail_i4 ib vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58
* steering, 4 um a unit for a 30 mV drop
xmi4on on_i4 c7 tail_i4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmi4off off_i4 c7b tail_i4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* minimum size, hvt, holds the idle pair source at vdd so the idle pair cannot rectify the input
xmi4park on_i4 c7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* units
xunits_i4 outp outn igp ign vcm on_i4 off_i4 vdd vss tree_unit units=4

* I tree of 8
* tail, 24 um a unit
xmi8tail tail_i8 ib vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 ad=55.68 as=55.68 pd=384.58 ps=384.58
* steering, 4 um a unit for a 30 mV drop
xmi8on on_i8 c8 tail_i8 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmi8off off_i8 c8b tail_i8 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* minimum size, hvt, holds the idle pair source at vdd so the idle pair cannot rectify the input
xmi8park on_i8 c8 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* units
xunits_i8 outp outn igp ign vcm on_i8 off_i8 vdd vss tree_unit units=8

* Q polarity selector
* 48 um, about 200 Ohm on, so the tree gate load moves the phase little
xmqsel1 qp c4t qgp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmqsel2 qn c4t qgn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmqsel3 qp c4b qgn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmqsel4 qn c4b qgp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
* wire estimate
cqgp qgp vss 5f
cqgn qgn vss 5f

* Q tree of 1
* tail, 24 um a unit
xmq1tail tail_q1 ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* steering, 4 um a unit for a 30 mV drop
xmq1on on_q1 c0 tail_q1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq1off off_q1 c0b tail_q1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum size, hvt, holds the idle pair source at vdd so the idle pair cannot rectify the input
xmq1park on_q1 c0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* units
xunits_q1 outp outn qgp qgn vcm on_q1 off_q1 vdd vss tree_unit units=1

* Q tree of 2
* tail, 24 um a unit
xmq2tail tail_q2 ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* steering, 4 um a unit for a 30 mV drop
xmq2on on_q2 c1 tail_q2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmq2off off_q2 c1b tail_q2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* minimum size, hvt, holds the idle pair source at vdd so the idle pair cannot rectify the input
xmq2park on_q2 c1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* units
xunits_q2 outp outn qgp qgn vcm on_q2 off_q2 vdd vss tree_unit units=2

* Q tree of 4
* tail, 24 um a unit
xmq4tail tail_q4 ib vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58
* steering, 4 um a unit for a 30 mV drop
xmq4on on_q4 c2 tail_q4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmq4off off_q4 c2b tail_q4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* minimum size, hvt, holds the idle pair source at vdd so the idle pair cannot rectify the input
xmq4park on_q4 c2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* units
xunits_q4 outp outn qgp qgn vcm on_q4 off_q4 vdd vss tree_unit units=4

* Q tree of 8
* tail, 24 um a unit
xmq8tail tail_q8 ib vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 ad=55.68 as=55.68 pd=384.58 ps=384.58
* steering, 4 um a unit for a 30 mV drop
xmq8on on_q8 c3 tail_q8 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmq8off off_q8 c3b tail_q8 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* minimum size, hvt, holds the idle pair source at vdd so the idle pair cannot rectify the input
xmq8park on_q8 c3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* units
xunits_q8 outp outn qgp qgn vcm on_q8 off_q8 vdd vss tree_unit units=8

* wire estimate
cvcm vcm vss 10f
.ends vector_modulator
