.subckt front_end inp inn t3 t2 t1 t0 ip in qp qn ib_amp vdd vss

* bias
* shared diode, 200 uA, short so ib_amp settles fast
xm_diode ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 100 uA into the nmos diode, half the diode
xm_feed nbias ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nmos diode for every amplifier tail, placed between the amplifiers
xm_ndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wire estimate
c_nbias nbias vss 10f
c_bias ib_amp vss 10f

* filters
xharmonic inp inn filtered_p filtered_n t3 t2 t1 t0 ib_amp vdd vss harmonic_filter
* wire estimate
c_filtered_p filtered_p vss 5f
c_filtered_n filtered_n vss 5f

xpolyphase filtered_p filtered_n i_p i_n q_p q_n t3 t2 t1 t0 vss polyphase_filter
* wire estimate
c_i_p i_p vss 5f
c_i_n i_n vss 5f
c_q_p q_p vss 5f
c_q_n q_n vss 5f

* amplifiers
xamplifier_i i_p i_n ip in nbias vdd vss limiting_amplifier
xamplifier_q q_p q_n qp qn nbias vdd vss limiting_amplifier

.ends front_end
