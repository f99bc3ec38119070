.subckt front_end inp inn t3 t2 t1 t0 ip in qp qn ib_amp vdd vss

* shared diode, 200 uA, placed between the amplifiers
xm_diode ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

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

xamplifier_i i_p i_n ip in ib_amp vdd vss limiting_amplifier
xamplifier_q q_p q_n qp qn ib_amp vdd vss limiting_amplifier

* wire estimate
c_bias ib_amp vss 10f

.ends front_end
