.subckt output_buffer inp inn outp outn ib vdd vss

* tail diode
* 100 uA, wide for a low Vdsat on every tail it feeds
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wire estimate
cib ib vss 10f

* split tails
* 1.25 mA each, 12.5 times the diode
* 0.2 V Vdsat against 0.3 V Vds at ss, 100 C
xmtailp sp ib vss vss sky130_fd_pr__nfet_01v8 w=125 l=0.5 ad=36.25 as=36.25 pd=250.58 ps=250.58
xmtailn sn ib vss vss sky130_fd_pr__nfet_01v8 w=125 l=0.5 ad=36.25 as=36.25 pd=250.58 ps=250.58

* input pair
* 40 um, gain of 1.5 to 1.6 set mostly by the load over the degeneration
xmp outn inp sp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn outp inn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* degeneration
* two in parallel, about 240 Ohm at ss, linear to code (15, 15)
xrdeg1 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=6.3
xrdeg2 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=6.3

* loads
* 400 Ohm at ss, 1.1 mA a side leaves 1.15 V at 1.62 V
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=5
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=5
* wire estimate
cwp outp vss 5f
cwn outn vss 5f
.ends output_buffer
