.include amplifier_bias.spice
.include filter_bias.spice

.subckt front_end inp inn t3 t2 t1 t0 ip in qp qn ib_filter ib_amp vdd vss

* bias, drawn between the amplifiers
xbias ib_amp nbias vdd vss amplifier_bias
* wire estimate
c_nbias nbias vss 10f
c_bias ib_amp vss 10f

* filters
* the filter buffer's diode is placed beside it, apart from the amplifiers
xfilter_bias ib_filter vdd vss filter_bias
xharmonic inp inn filtered_p filtered_n t3 t2 t1 t0 ib_filter vdd vss harmonic_filter
* wire estimate
c_filter_bias ib_filter vss 5f
c_filtered_p filtered_p vss 5f
c_filtered_n filtered_n vss 5f

xpolyphase filtered_p filtered_n i_p i_n q_p q_n t3 t2 t1 t0 vss polyphase_filter

* amplifiers
xamplifier_i i_p i_n ip in nbias vdd vss limiting_amplifier
xamplifier_q q_p q_n qp qn nbias vdd vss limiting_amplifier

.ends front_end
