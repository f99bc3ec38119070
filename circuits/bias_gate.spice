.subckt bias_gate iref en_bias en_filter ib_rx ib_filter nbias pbias vdd vss

* enable inverter
* pmos twice the nmos
xm_bias_inv_p en_bias_n en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum
xm_bias_inv_n en_bias_n en_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode
* The iref switch is lvt because its source sits at the diode voltage. A standard
* nfet there drops 0.6 V at ss, 1.62 V and starves the chip's reference mirror.
* wide, about 50 mV drop at ss, 1.62 V
xm_iref_switch iref en_bias nbias vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 50 uA unit, long for low output conductance
xm_diode nbias nbias diode_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* source switch, scaled with each branch so every source drop matches
xm_diode_switch diode_source en_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down, minimum
xm_nbias_off nbias en_bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
c_nbias nbias vss 5f

* receiver branch, sinks 125 uA
* The receiver sets the level at the filter outputs, which four amplifier inputs load in the
* two-lane macro. At 100 uA the residue at ff, 1.62 V, 100 C and 1.4 GHz read 0.354 there.
* 2.5x the unit
xm_rx ib_rx nbias rx_source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 2.5x the diode switch
xm_rx_switch rx_source en_filter vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* pull-up, minimum
xm_rx_off ib_rx en_filter vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter branch, sinks 175 uA from the filter buffer's own diode
* The shared blocks take their bias from branches of their own, since a lane's amplifier
* diode goes off with that lane. The buffer's gain into the polyphase filter moves little with
* its current (0.53 at 2 mA, 0.57 at 3 mA at ff, 1.62 V, 100 C), so it runs at 1.75 mA and the
* receiver carries the level.
* 3.5x the unit
xm_filter ib_filter nbias filter_source vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
* 3.5x the diode switch
xm_filter_switch filter_source en_filter vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* pull-up, minimum
xm_filter_off ib_filter en_filter vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos reference, 100 uA
* 2x the unit
xm_pref pbias nbias pref_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 2x the diode switch
xm_pref_switch pref_source en_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* lvt so the nmos below keeps 0.6 V at ss, 1.62 V
xm_pdiode pbias pbias pdiode_source vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* same as the output switches
xm_pdiode_switch pdiode_source en_bias_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* pull-up, minimum
xm_pbias_off pbias en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
c_pbias pbias vss 5f

.ends bias_gate
