.subckt bias_gate iref en_bias en_front en_back ib_rx ib_amp ib_mod ib_buf vdd vss

* enable inverters
* pmos twice the nmos
xm_bias_inv_p en_bias_n en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum
xm_bias_inv_n en_bias_n en_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pmos twice the nmos
xm_back_inv_p en_back_n en_back vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum
xm_back_inv_n en_back_n en_back vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* receiver branch, sinks 100 uA
* 2x the unit
xm_rx ib_rx nbias rx_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 2x the diode switch
xm_rx_switch rx_source en_front vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* pull-up, minimum
xm_rx_off ib_rx en_front vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier branch, sinks 200 uA
* 4x the unit
xm_amp ib_amp nbias amp_source vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 4x the diode switch
xm_amp_switch amp_source en_front vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pull-up, minimum
xm_amp_off ib_amp en_front vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* modulator branch, sources 100 uA
* 1:1 with the pmos diode
xm_mod ib_mod pbias mod_source vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* about 30 mV at 100 uA
xm_mod_switch mod_source en_back_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* pull-down, minimum
xm_mod_off ib_mod en_back_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer branch, sources 100 uA
* 1:1 with the pmos diode
xm_buf ib_buf pbias buf_source vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* about 30 mV at 100 uA
xm_buf_switch buf_source en_back_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* pull-down, minimum
xm_buf_off ib_buf en_back_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_gate
