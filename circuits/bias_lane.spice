.subckt bias_lane nbias pbias en_front en_back ib_amp ib_mod ib_buf vdd vss

* back enable inverter
* pmos twice the nmos
xm_back_inv_p en_back_n en_back vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum
xm_back_inv_n en_back_n en_back vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The branches are switched at their drains, so each mirror keeps its gate charge. Switched at
* their sources, a lane's wake moved the shared nbias and pbias by 64 and 90 mV and pulled the
* other lane's edges by about 8 deg. Each source sits on an always-on device the size of its
* old switch, which keeps the drop that the diodes' own switches give.

* amplifier branch, sinks 200 uA
* 4x the unit
xm_amp amp_drain nbias amp_source vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 4x the diode switch
xm_amp_source amp_source vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide, since the amplifier diode leaves the mirror about 0.4 V and a 8 um switch took 27 mV
xm_amp_switch ib_amp en_front amp_drain vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* pull-up, minimum
xm_amp_off ib_amp en_front vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* modulator branch, sources 100 uA
* 1:1 with the pmos diode
xm_mod mod_drain pbias mod_source vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* about 30 mV at 100 uA
xm_mod_source mod_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* a transmission gate, since the drain sits near the modulator's diode, where a pmos gate at vss
* has little drive and an nmos alone starved the buffer at ss, 1.62 V, 0 C
xm_mod_switch ib_mod en_back mod_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm_mod_switch_p ib_mod en_back_n mod_drain vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* pull-down, minimum
xm_mod_off ib_mod en_back_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer branch, sources 100 uA
* 1:1 with the pmos diode
xm_buf buf_drain pbias buf_source vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* about 30 mV at 100 uA
xm_buf_source buf_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm_buf_switch ib_buf en_back buf_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm_buf_switch_p ib_buf en_back_n buf_drain vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* pull-down, minimum
xm_buf_off ib_buf en_back_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_lane
