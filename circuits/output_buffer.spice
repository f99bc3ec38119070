.subckt output_buffer inp inn outp outn ib vdd vss

* tail diode
* 100 uA
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire estimate
cib ib vss 10f

* split tails
* 1.25 mA each, 12.5 times the diode
xmtailp sp ib vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmtailn sn ib vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* input pair
* 40 um, gain of 1.6 with the degeneration below
xmp outn inp sp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn outp inn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* degeneration
* two in parallel, about 55 Ohm, linear past the peak of code (11, 11)
xrdeg1 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrdeg2 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* loads
* 216 Ohm at ss, 1.25 mA a side gives 1.35 V
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.1
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.1
* wire estimate
cwp outp vss 5f
cwn outn vss 5f
.ends output_buffer
