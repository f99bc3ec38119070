Phase rotator datasheet
=======================

The macro rotates a 0.7 to 1.4 GHz differential clock through 360 degrees under a 10-bit Cartesian
code on SKY130 at 1.62 to 1.98 V and 0 to 100 C. The harmonic filter, the polyphase filter with
their eight tuning banks, both limiting amplifiers and their shared bias are drawn, and every
figure below is simulated with those blocks extracted (capacitance only) and the rest as schematics
with estimated wire loads. The Performance table and the Two lanes section are from ``signoff run``
in the clean-clone run of ``.ci/run`` on commit ec6ee40, which ended SIGNOFF FAIL on the swing at
ss_cold, 0 C (180.4 mVppd) and on one stopped mismatch run of the codes testbench. Commit 7cacb61
mends both (README, Results). Figures in the text that name no run are from the clean-clone run of
commit d6da7ad (SIGNOFF PASS), the macro before the second lane, whose receiver took 100 uA and
whose filter buffer mirrored the amplifier diode. The rotate testbench runs the sequencer's RTL in Icarus behind kit output cells
simulated as transistors.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk_p, clk_n
     - in
     - CML clock, 0.7 to 1.4 GHz, 200 to 800 mVppd, AC-coupled inside
   * - tune[3:0]
     - in
     - tuning word, static, 1.8 V logic
   * - code[9:0]
     - in
     - {I sign, I magnitude[3:0], Q sign, Q magnitude[3:0]}, static between steps, sign 1 is negative
   * - iref
     - in
     - 50 uA from the chip's PMOS reference mirror on vdd, opened while ``en_bias`` is low
   * - pd
     - in
     - power-down, active high, asynchronous
   * - ctl_clk
     - in
     - 100 MHz control clock, running in power-down too
   * - out_p, out_n
     - out
     - CML clock into the lane's sampling latch (8 um input pair, 0.5 mA tail)
   * - ready
     - out
     - high once the output has settled after the release of ``pd``

Operation
---------

The receiver takes the lane clock through on-chip coupling capacitors and limits it. Two RC sections
tuned by the same word as the polyphase filter remove its third harmonic before the I/Q split, and a
linear pfet pair drives the RC-CR polyphase filter. The I and Q outputs of the filter stay 90
degrees apart at any word, while their amplitude ratio is the product of frequency and RC, so the
word is chosen where ``|Q/I|`` at the amplifier outputs is closest to one. The amplifiers limit, which
removes what the 13 to 19% word step leaves of that ratio, and drive the vector modulator. The
modulator steers 15 units of 100 uA per axis between driven and dummy pairs, so its load current does
not depend on the code.

The modulator's sum of two nearly square axes is a staircase whose zero crossings miss the code
angle, so a summing filter follows it. Three poles, each a resistor bank on the tuning word, cut the
third harmonic of the sum by 20 to 24 dB, two linear gain stages make up the fundamental lost, and
an AC coupling between them removes the DC offset that moves with the code. The degenerated output
buffer drives the lane latch, which samples on the zero crossings of ``out_p - out_n``.

Tuning word
   The word is static and is chosen at each corner and frequency by an AC sweep of ``|Q/I|`` at the
   amplifier outputs on nominal devices, with the modulator at code (15, 0). The same word sets the
   harmonic filter and the summing filter. The table gives the word that the codes testbench chose
   in the sign-off run. The lane must set it from its own measurement of process and frequency,
   for example by the same ratio taken from a replica, since the macro has no detector of its own.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 0.7 GHz
        - 1.0 GHz
        - 1.4 GHz
      * - ff_cold
        - 0
        - 3
        - 6
      * - ff_rc_low_hot
        - 1
        - 3
        - 7
      * - ss_cold
        - 4
        - 9
        - 14
      * - ss_hot
        - 5
        - 9
        - 15
      * - tt
        - 2
        - 6
        - 10

Code
   ``code[9:5]`` is the I axis and ``code[4:0]`` the Q axis, each a sign (1 is negative) and a
   magnitude of four bits. The output phase is the angle of (I, Q) measured from code (+15, +0), with
   Q leading I. Codes (+0, +0), (-0, +0), (+0, -0) and (-0, -0) have no angle, and the other 1020
   codes each have one.

   .. list-table::
      :header-rows: 1

      * - Code (binary)
        - (I, Q)
        - Angle (deg)
      * - 0 1111 0 0000
        - (+15, +0)
        - 0
      * - 0 1111 0 1111
        - (+15, +15)
        - 45
      * - 0 0000 0 1111
        - (+0, +15)
        - 90
      * - 1 1000 0 1101
        - (-8, +13)
        - 121.6
      * - 1 1111 0 0000
        - (-15, +0)
        - 180
      * - 0 1101 1 1000
        - (+13, -8)
        - 328.4
      * - 0 0001 0 0000
        - (+1, +0)
        - 0, at a fifteenth of full amplitude

   Codes of equal angle and different radius, such as (+1, +0) and (+15, +0), have the same nominal
   phase at different amplitudes. With mismatch, an offset after the summing filter's coupling moves
   the zero crossings of a code the more, the smaller its radius. Only the ring codes (radius 13 to
   15.3) are held to 4 deg in every mismatch sample. Codes inside the ring, and not only the four
   smallest, can miss it. After a 30 degree step between two ring codes the output's edges settle
   to within 1 degree of their final phase in at most 5.4 ns.
   Every code step of the codes testbench settles in at most 7.3 ns, including a step from
   (-15, -15) to (-1, -1) (codes testbench, every corner and frequency of the sign-off run). Both
   figures are taken against a final phase that moved less than 0.5 deg over the four cycles before
   it. A step from a large code into one of the smallest codes, (1, 0), (0, 1), (1, 1) and
   (-1, -1), leaves an offset about 15 times the small code's amplitude, which decays with the
   summing filter's coupling (about 1.4 ns at ss and 100 C) and can leave a few clock periods
   without a zero crossing.

Wake-up
   ``pd`` resets the sequencer at once and gates ``ctl_clk`` off. After its release three
   synchronizer stages pass, then the enables rise in order.

   .. list-table::
      :header-rows: 1

      * - Signal
        - Rises after the release of pd
      * - en_bias
        - 3 to 4 control cycles (25.8 to 30.8 ns)
      * - en_front
        - en_bias + 2 cycles
      * - en_back
        - en_front + 2 cycles
      * - ready
        - en_back + 6 cycles (at most 141 ns)

   A release of ``pd`` while ``ctl_clk`` is high gives a runt first edge on the gated clock, which
   the first flop may count or lose. Counting either way, ``ready`` rises 125 to 141 ns after the
   release. The rotate testbench releases ``pd`` 0.1 ns after a rising edge of ``ctl_clk`` and loses
   the runt edge, the case of the latest ``ready``, which then rises 140.3 ns after the release at
   every corner. The output's fundamental is within 5 degrees and 1 dB of its final value, and its
   rising and falling edges within 5 degrees of theirs, 96.5 to 98.5 ns after the release, so
   ``ready`` comes 41.8 to 43.8 ns after the output has settled (rotate testbench, five corners).

Performance
-----------

Every row of the specification, with its worst figure over the corners, frequencies and mismatch
samples of the sign-off run, where that figure was found, and whether it comes from the model, the
schematic, the extracted front end with the rest as schematic, the sequencer's RTL or its routed
layout. The quadrature and amplitude rows with mismatch were run at tt, ss_cold, ss_hot and ff_cold
only, and not at ff_rc_low_hot or the crossed corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst result
     - Where
     - Status
     - From
   * - quadrature
     - min -4.0 max 4.0 deg
     - -2.372 deg
     - ff_cold 1 GHz, 3sigma of 20 samples
     - met
     - extracted front end, schematic rest
   * - amplitude
     - min -0.5 max 0.5 dB
     - -0.3477 dB
     - ss_cold 1 GHz, 3sigma of 20 samples
     - met
     - extracted front end, schematic rest
   * - quadrature_band
     - min -3.0 max 3.0 deg
     - 1.441 deg
     - ss_hot 1.4 GHz
     - met (stretch)
     - extracted front end, schematic rest
   * - code_phase
     - max 4.0 deg
     - 2.916 deg
     - ss_hot 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - code_phase_model
     - max 4.0 deg
     - 2.187 deg
     - ff_cold 0.7 GHz
     - met
     - model
   * - model_agreement
     - max 2.0 deg
     - 1.033 deg
     - ff_rc_low_hot 1 GHz
     - met
     - model against extracted front end, schematic rest
   * - jitter_estimate
     - none
     - 3054 fs
     - tt 1 GHz
     - measured, no limit (stretch)
     - model
   * - swing
     - min 300 mVppd
     - 180.4 mVppd
     - ss_cold 1.4 GHz 0 C
     - missed
     - extracted front end, schematic rest
   * - active_power
     - max 30 mW
     - 28.97 mW
     - tt 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - standby_current
     - max 2 uA
     - 0.00495 uA
     - tt
     - met
     - extracted front end, schematic rest
   * - wake_up
     - max 150 ns
     - 97 ns
     - ff_rc_low_hot 1 GHz
     - met
     - extracted front end, schematic rest, sequencer RTL in Icarus
   * - function_typical
     - max 4.0 deg
     - 0.3605 deg
     - tt 1 GHz
     - met
     - extracted front end, schematic rest, sequencer RTL in Icarus
   * - function
     - max 4.0 deg
     - 1.019 deg
     - ff_cold 1 GHz
     - met
     - extracted front end, schematic rest, sequencer RTL in Icarus
   * - sequencer_checks
     - max 0
     - 0
     - tt
     - met
     - RTL in Icarus
   * - sequencer_reset
     - max 0
     - 0
     - tt
     - met
     - RTL in Icarus
   * - sequencer_routing
     - max 0
     - 0
     - tt
     - met
     - routed sequencer
   * - sequencer_setup
     - min 0 ns
     - 2.188 ns
     - tt
     - met
     - routed sequencer
   * - sequencer_hold
     - min 0 ns
     - 0.1361 ns
     - tt
     - met
     - routed sequencer
   * - ready_after_settled
     - max 0 ns
     - -43.27 ns
     - ff_rc_low_hot 1 GHz
     - met
     - extracted front end, schematic rest, sequencer RTL in Icarus
   * - ready_time
     - max 150 ns
     - 140.3 ns
     - ss_cold 1 GHz
     - met
     - extracted front end, schematic rest, sequencer RTL in Icarus
   * - ready_margin
     - max -10 ns
     - -43.27 ns
     - ff_rc_low_hot 1 GHz
     - met
     - extracted front end, schematic rest, sequencer RTL in Icarus
   * - residue_cut
     - max 0.333
     - 0.08204
     - ff_rc_low_hot 1 GHz
     - met
     - extracted front end, schematic rest
   * - residue_cut_crossed
     - max 0.333
     - 0.2713
     - ff_rc_low_hot 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - residue_cut_crossed_margin
     - max 0.2997
     - 0.2713
     - ff_rc_low_hot 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - standby_current_crossed
     - max 2 uA
     - 0.1047 uA
     - ff_rc_low_hot
     - met
     - extracted front end, schematic rest
   * - code_edge_phase
     - max 4.0 deg
     - 2.761 deg
     - ss_hot 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - code_edge_phase_mismatch
     - max 4.0 deg
     - 2.945 deg
     - tt 1 GHz sample 6
     - met
     - extracted front end, schematic rest
   * - code_edge_phase_small_mismatch
     - max 4.0 deg
     - 180 deg
     - tt 1 GHz sample 3
     - missed (stretch)
     - extracted front end, schematic rest
   * - code_phase_model_typical
     - max 4.0 deg
     - 1.663 deg
     - tt 1 GHz
     - met
     - model
   * - code_settled
     - max 0.1 deg
     - 0.05165 deg
     - ss_hot 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - code_edge_phase_mismatch_slow
     - max 4.0 deg
     -
     -
     - not measured
     -
   * - code_edge_phase_small_mismatch_slow
     - max 4.0 deg
     -
     -
     - not measured (stretch)
     -
   * - rotate_settled
     - max 0.1 deg
     - 0.04426 deg
     - ss_cold 1 GHz
     - met
     - extracted front end, schematic rest, sequencer RTL in Icarus
   * - agreement_settled
     - max 0.1 deg
     - 0.03958 deg
     - ss_hot 1 GHz
     - met
     - model against extracted front end, schematic rest
   * - quadrature_settled
     - max 0.1 deg
     - 0.04388 deg
     - ff_rc_low_hot 0.7 GHz
     - met
     - extracted front end, schematic rest
   * - amplitude_settled
     - max 0.025 dB
     - 0.01669 dB
     - ss_hot 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - quadrature_settled_mismatch
     - max 0.1 deg
     - 0.04662 deg
     - tt 1 GHz sample 5
     - met
     - extracted front end, schematic rest
   * - amplitude_settled_mismatch
     - max 0.025 dB
     - 0.01763 dB
     - ss_hot 1 GHz sample 5
     - met
     - extracted front end, schematic rest
   * - swing_settled
     - max 1.0 %
     - 0.8633 %
     - ss_cold 1.4 GHz 100 C
     - met
     - extracted front end, schematic rest
   * - residue_settled
     - max 0.01
     - 0.006382
     - ss_hot 1 GHz
     - met
     - extracted front end, schematic rest
   * - residue_crossed_settled
     - max 0.01
     - 0.003336
     - ff_rc_low_hot 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - power_settled
     - max 1.0 %
     - 6.214e-05 %
     - tt 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - standby_settled
     - max 0.2 uA
     - 0.0001575 uA
     - tt
     - met
     - extracted front end, schematic rest
   * - model_settled
     - max 0.1 deg
     - 0.02908 deg
     - ff_rc_low_hot 1.4 GHz
     - met
     - model
   * - phase_table_dnl
     - none
     - 0.3332 LSB
     - tt 0.7 GHz
     - measured, no limit (stretch)
     - model
   * - phase_table_inl
     - none
     - -0.3293 LSB
     - tt 0.7 GHz
     - measured, no limit (stretch)
     - model
   * - phase_table_monotonic
     - none
     - 1
     - tt 0.7 GHz
     - measured, no limit (stretch)
     - model
   * - supply_ripple
     - none
     - 0.07993 deg/mV
     - tt 1 GHz
     - measured, no limit (stretch)
     - extracted front end, schematic rest
   * - supply_ripple_settled
     - max 0.1 deg
     - 0.000215 deg
     - ss_hot 1 GHz
     - met
     - extracted front end, schematic rest

The power-down current (row standby_current) is the settled figure. Right after ``pd`` the amplifier
tails still follow their bias diode's gate as it discharges through the diode alone, so the supply
current starts far higher and falls under the specification's 2 uA only long after the wake-up time.

Other figures of the same run:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range over the corners and frequencies, worst first
   * - Settling of any code step to within 1 deg of the final edge phase
     - 7.34 ns at ss_hot, 1.0 GHz, down to 5.25 ns at ss_cold, 1.0 GHz
   * - Settling of a 30 deg step between ring codes to within 1 deg
     - 5.35 ns at ss_hot, 0.7 GHz, down to 3.48 ns at tt, 1.4 GHz
   * - Compression from code (1, 1) to (15, 15), modulator to output
     - 9.3% at ss_cold, 1.0 GHz, down to none at ff_rc_low_hot
   * - Worst zero-crossing error of the 12 ring codes
     - 2.72 deg at ss_hot, 1.4 GHz, down to 1.17 deg at ff_rc_low_hot, 0.7 GHz
   * - ready after the release of pd
     - 140.3 ns
   * - Output phase deviation per mV of supply ripple, code (+15, +0), 1.0 GHz
     - 0.096 deg (266 fs) at ss_hot, 0.089 deg (247 fs) at tt

.. image:: plots/code_edges.png

Zero-crossing error of the 18 codes of the codes testbench against their angle, rising or falling
edge, whichever is worse, at every corner of the sign-off run, one panel for each frequency.

.. image:: plots/code_phase.png

Phase error of the fundamental of the same codes.

.. image:: plots/wake_up.png

Output of the rotate testbench at tt and 1.0 GHz: release of ``pd``, settling of code (+15, +0),
``ready``, and seven more codes at 45 degree steps.

.. image:: plots/quadrature.png

Quadrature error at the amplifier outputs against frequency, nominal devices, every corner
(frontend testbench).

Every figure above is read where its waveform has stopped moving. Each testbench prints how far
its figure moved over the cycles before those it reads, and a row of the sign-off run holds it:
0.1 deg for the code edges, the reference's return to itself at the end of the codes run, the
quadrature and the model's block runs, 0.025 dB for the amplitude mismatch, 1% for swing and
power, 0.01 for the residue and 0.2 uA for the power-down current. The frontend testbench reads the
amplifier outputs with a 400 mVppd square, a 200 mVppd sine and an 800 mVppd square clock, the
ends of the pin's range, each starting softly after the word search so that the reading is that of
a running clock.

Supply ripple
   A 10 mV sine on vdd at an eighth of the clock frequency (125 MHz at 1.0 GHz) moves the edges of
   code (+15, +0) by 0.089 deg per mV at tt and 0.096 deg per mV at ss_hot, the falling edge more
   than the rising one (0.057 deg per mV at both corners), that is 247 and 266 fs per mV (ripple
   testbench of the sign-off run, a stretch figure with no limit).

The plots are written by tools/plots.py from the run folders of the sign-off run.

Model
-----

``model/`` predicts the output of every code at any tuning word from block runs at one corner and
frequency, and the model bench makes those runs itself through ngspice at the corner that it is
given. Its equations follow the signal:

* The polyphase outputs at each word are the receiver output times the I and Q transfer of an AC
  sweep of the front end at every word. A change of word moves each axis by the phase of its
  transfer, and by the amplifiers' AM-PM at the new input level, from a run of one amplifier at
  three input levels.
* The modulator output is the signed sum of the two axes, each its full-scale waveform times the
  share of its on trees in the sum of all four tree weights. The full-scale waveforms of both signs,
  and the feedthrough with every tree off, come from a short transient of the whole macro. The tree
  weights come from operating points with one tree on at a time. An axis leads in proportion to
  its off units, as its amplifier drives less gate.
* Each harmonic of the sum passes the summing filter's transfer at its word and harmonic (AC), the
  buffer's static transfer, normalized to its small-signal gain, and the buffer's own transfer.
* The phase error of the fundamental, and of the rising and falling zero crossings, of every code
  is taken after code (+15, +0).

``python3 -m model errors BLOCKS --corner NAME [--word W] [--code C]`` prints the phase and
amplitude error of each code from the block runs that a model bench left in its run folder
(blocks.json), at the word given or at the run's own. It refuses an unknown corner, a word outside 0
to 15, a code outside 10 bits or without an angle, and a missing or garbled block-run file.

The model bench runs at every corner and frequency of the sign-off run. The table gives the worst
error over the 1020 codes, edges and then fundamental, in degrees, at the word that the model
chose by the testbenches' rule. The limit is 4 deg, and the worst is 2.70 deg at ss_hot,
1.4 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.7 GHz
     - 1.0 GHz
     - 1.4 GHz
   * - tt
     - 1.90 / 1.01 (word 2)
     - 1.76 / 0.65 (word 6)
     - 2.11 / 1.55 (word 10)
   * - ss_cold
     - 1.70 / 0.59 (word 4)
     - 1.91 / 0.98 (word 9)
     - 2.40 / 1.93 (word 14)
   * - ss_hot
     - 1.59 / 0.54 (word 5)
     - 2.32 / 1.43 (word 9)
     - 2.70 / 2.20 (word 15)
   * - ff_cold
     - 2.33 / 1.41 (word 0)
     - 1.77 / 1.07 (word 3)
     - 1.83 / 0.70 (word 6)
   * - ff_rc_low_hot
     - 2.02 / 1.21 (word 1)
     - 1.45 / 0.53 (word 3)
     - 1.28 / 0.94 (word 7)

The agreement bench compares the codes testbench with the model at the same corner, word and
frequency, and takes the largest difference over the 18 codes, fundamental and both edges. In a
sign-off run it reads the codes testbench's waveform and the model bench's block runs at its own
point, and runs them itself where they are missing or were made on another deck, header, netlist
or word. The difference is
0.55 deg at tt, 0.69 deg at ss_cold, 0.79 deg at ss_hot, 0.44 deg at ff_cold and 1.03 deg at
ff_rc_low_hot (limit 2 deg). At every corner it is largest at code (+1, +0), whose single tree unit
loads its amplifier less than the model's linear share of the load gives.

Jitter estimate
   ngspice has no periodic noise analysis and its devices make no noise in a transient, so the
   jitter figure is an estimate from ``.noise`` at two operating points, integrated from 1 MHz to
   twice the clock frequency. The front end's noise is taken at the amplifier inputs with the clock
   balanced, where the signal is still a sine, over that sine's slope. The back end's noise
   (modulator, summing filter and buffer) is taken at the output with every tree switched, over the
   output's slope at the crossing of code (+15, +0). The two add as root sum of squares. The
   amplifiers' own noise is not in the estimate. Each run checks that a poly resistor makes its
   thermal noise. At 1.0 GHz the estimate is 3.17 ps rms at tt (2.56 ps from the front end and
   1.87 ps from the back end), 2.77 ps at ss_cold, 4.00 ps at ss_hot, 3.41 ps at ff_cold and
   6.59 ps at ff_rc_low_hot, where the front end gives 4.23 ps and the back end 5.06 ps. The back
   end's output noise is 1.9 to 3.5 mV rms over the corners.

Every code on transistors
   ``make codes-all`` runs the 1020 codes on transistors at tt and 1.0 GHz, in 16 chunks ordered by
   radius and then angle, with 10 ns and four cycles for each code, and runs the model at the same
   corner. The table it writes (doc/records/codes_all_tt_1g0.csv) holds both. On the netlists of
   commit c263044, at word 6, no code misses 4 deg on transistors. The worst fundamental error is
   1.17 deg at (+1, +0), and the worst edge 2.05 deg at (+2, +1). The 243 ring codes (radius 13
   to 15.3) keep within 0.38 deg in the fundamental and 1.38 deg at their edges. The model differs
   from the transistors by at most 0.55 deg over every code, fundamental and both edges (at
   (+1, +0)), with half the codes within 0.22 deg and 95% within 0.43 deg. The reference code
   (+15, +0), run again at the end of each chunk, came back within 0.014 deg in the fundamental and
   at both edges, which bounds what the 10 ns segments leave unsettled.

Table of 64 phases
   A lane that steps its phase in 64 equal steps can take, for each step k, the ring code whose
   angle lies nearest to k times 5.625 deg, the larger radius on a tie. ``python3 -m model table``
   prints that table, with the model's rising and falling edge errors of each entry when given a
   model bench's block runs (``--blocks``) or the transistors' when given the every-code record
   (``--record``), and its worst DNL and INL in LSB, the INL taken after the table's mean offset.
   Ideal angles alone give a DNL of 0.23 LSB and an INL of 0.22 LSB. The model bench prints the
   worse of the two edges at every corner and frequency, and the table is monotonic in every case.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 0.7 GHz (DNL / INL)
        - 1.0 GHz
        - 1.4 GHz
      * - tt
        - 0.34 / -0.33
        - 0.31 / -0.24
        - 0.28 / -0.35
      * - ss_cold
        - 0.34 / 0.29
        - 0.30 / -0.27
        - 0.29 / -0.40
      * - ss_hot
        - 0.33 / 0.28
        - 0.30 / -0.35
        - 0.30 / -0.42
      * - ff_cold
        - 0.33 / -0.36
        - 0.32 / -0.32
        - 0.28 / -0.28
      * - ff_rc_low_hot
        - 0.32 / -0.29
        - 0.27 / -0.30
        - 0.25 / -0.29

   On transistors, the every-code record at tt and 1.0 GHz (commit c263044) gives a DNL of
   0.33 LSB and an INL of -0.25 LSB, monotonic, against 0.31 and -0.24 LSB from the model at the
   same corner.

.. image:: plots/model_codes.png

Every code at tt and 1.0 GHz against its angle, on transistors (``make codes-all``) and from the
model, fundamental above and the worse of the two edges below.

Wake-up sequencer
-----------------

The sequencer is checked in Icarus Verilog against a reference model that counts gated clock edges
after the release of ``pd``. A release while ``ctl_clk`` is high may give a runt first edge that the
first flop counts or loses, so the model accepts either count until the outputs show which one the
sequencer took. A second pass releases ``pd`` at the same ten phases with the first gated edge
forced away and checks that ``ready`` rises within 150 ns, at 144.9 ns at the latest. The testbench
releases ``pd`` at ten phases of ``ctl_clk``,
pulses ``pd`` for less than a period during the sequence and after ``ready``, and stops ``ctl_clk``
low and high in the middle of the sequence. It compares every output at every edge of ``ctl_clk``
and ``pd`` and found no mismatch. A second testbench starts from unknown flops and found no unknown
output after ``pd``, with the clock running or stopped.

The sequencer is placed and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd cells, on a
45 by 45 um die with 443 um2 of cells. Timed one corner at a time with a 5% derate at 100 MHz, it
has no detailed routing violation and the slack below (sequencer_flow bench of the sign-off run).
The kit has no Liberty at 1.62 or 1.98 V, so ss at 1.60 V and 100 C and ff at 1.95 V and -40 C stand
in. The worst setup figure is
the 5 ns bound on the asynchronous ``pd`` input, and clocked paths keep about 5.6 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack (ns)
     - Worst hold slack (ns)
   * - slow (ss, 1.60 V, 100 C)
     - 2.187
     - 0.571
   * - fast (ff, 1.95 V, -40 C)
     - 2.591
     - 0.136

.. image:: plots/sequencer_layout.png

Routed sequencer, from the flow's own picture.

Crossed corners
---------------

The locked corners pair slow transistors with high R and C at 1.62 V and fast ones with low R and C
at 1.98 V and 0 C. The crossings below were run once with nominal devices, outside CI, through a
scratch configuration that adds them as corners (``signoff sim`` on commit 4676e08, whose
netlists differ from those above only in the sign buffers of the modulator's polarity switches).
The first crossing is also a corner of the sign-off run, and its codes figures are those of that
run. The swing testbench runs at 0 and 100 C whatever the crossing's own temperature,
so the two low-R slow rows and the two high-R fast rows share their swing. The limits are the
specification's, which it states at the locked corners (swing at the slow corner, power and
power-down current at typical), so a crossing that misses them misses no row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Quadrature, 0.7 / 1.0 / 1.4 GHz (deg)
     - Code edges, 0.7 / 1.0 / 1.4 GHz (deg)
     - Code phase, 0.7 / 1.0 / 1.4 GHz (deg)
     - Swing, 1.4 GHz, 0 / 100 C (mVppd)
     - Power, 1.4 GHz (mW)
     - Power-down (uA)
   * - ff, 1.62 V, 100 C, low R and C
     - -1.10 / -0.46 / +0.18
     - 1.46 / 2.45 / 2.13
     - 1.36 / 1.57 / 1.96
     - 301 / 124
     - 24.6
     - 0.118
   * - ss, 1.98 V, 0 C, high R and C
     - -0.56 / +0.28 / +1.08
     - 1.46 / 1.99 / 2.48
     - 1.07 / 1.54 / 2.50
     - 1026 / 781
     - 31.9
     - 0.004
   * - ss, 1.62 V, 0 C, low R and C
     - -1.13 / -0.75 / +0.08
     - 1.77 / 2.04 / 2.38
     - 1.55 / 1.18 / 1.59
     - 189 / 139
     - 23.0
     - 0.002
   * - ss, 1.62 V, 100 C, low R and C
     - -1.09 / -0.36 / +0.05
     - 1.60 / 2.29 / 2.17
     - 1.59 / 1.27 / 1.78
     - 189 / 139
     - 23.9
     - 0.019
   * - ff, 1.98 V, 0 C, high R and C
     - -0.69 / +0.27 / +1.53
     - 1.79 / 1.67 / 3.03
     - 1.27 / 1.55 / 3.14
     - 1299 / 675
     - 32.5
     - 0.009
   * - ff, 1.98 V, 100 C, high R and C
     - -0.55 / +0.53 / +1.36
     - 1.88 / 2.25 / 3.15
     - 1.22 / 1.91 / 2.63
     - 1299 / 675
     - 32.9
     - 0.192

Amplitude mismatch stays within 0.09 dB at every crossing (frontend testbench). The output swing
falls to 124 and 139 mVppd at 1.62 V, 100 C with low R and C, and this case is listed in
signoff/pending. The summing filter's poles are formed with transistor capacitance, which does not
follow the MIM corner that the word compensates, and the gain stages lose transconductance at 100 C.
Three attempts at a filter that holds its gain are recorded in the design notes. Active power
exceeds 30 mW at 1.98 V (31.9 to 32.9 mW), where the specification does not hold it.

Two cases that failed at the crossings were mended. The amplifiers stopped limiting at ff, 1.62 V,
100 C with low R and C at 1.4 GHz, and that crossing is now a corner of the sign-off run with the
row residue_cut_crossed, met at 0.326 against 0.333 (0.092 at 1.0 GHz), which is the smallest margin
of any row. The power-down current was 24.2 and 29.6 uA at the fast hot crossings because lvt
current sources leaked with their gates at vdd, and it is now 0.118 and 0.192 uA. The first of the
two is held to 2 uA by the row standby_current_crossed.

Drawn core
----------

.. image:: plots/front_end_layout.png

``layout/front_end.py`` draws the core with klayout.db. The harmonic filter sits ahead of the
polyphase filter, whose four 0.5 pF capacitors are 16 MIM units in one row ordered
abcddcbaabcddcba, so all four share one centroid. The bank segments of the four RC-CR positions are
interdigitated column by column (I_p, Q_p, Q_n, I_n for each weight) with a dummy resistor at each
end, and the output tracks are ordered vcm, ip, qn, vcm, qp, in, vcm, which balances their coupling
and their load. The two amplifiers are the same cell placed mirrored about the filter, with their
shared bias between them. Each drawn block passes DRC in KLayout's deck and Magic's full rules and
matches its schematic in LVS in a configuration of its own.

.. list-table::
   :header-rows: 1

   * - Block
     - Wiring capacitance (fF)
     - Row of its own configuration
     - Result at tt / ss_hot / ff_cold
   * - harmonic_filter
     - 599
     - third-harmonic reduction across the filter, at least 14 dB
     - 18.8 / 19.2 / 18.2 dB
   * - polyphase_filter (with its four banks)
     - 663
     - abs(Q/I) at the best word, within 0.8 dB of 0 dB
     - +0.34 / +0.12 / -0.40 dB
   * - limiting_amplifier
     - 308
     - output level with a 50 mVppd input, 190 to 320 mVppd
     - 256 / 294 / 224 mVppd
   * - amplifier_bias
     - 22
     - mirrored current, 90 to 120 uA
     - 108 / 107 / 109 uA

The PNG is written by ``make layout``. No GDS is kept in the repository.

Two lanes
---------

The two-lane macro ``phase_rotator_dual`` shares the receiver, the harmonic filter and the polyphase
filter with its banks between two lanes, each with its own amplifiers, modulator, summing filter,
output buffer, code, power-down and ``ready``. Its pins, its sequence and the rows that CI holds are
listed in the README (Two lanes). Every figure below is from the two-lane configuration with the same
drawn blocks extracted, in the clean-clone run of ``.ci/run`` on commit ec6ee40 at tt and from
``make dual-sweep`` on the same commit at ss_hot and ff_cold, whose record is
doc/records/dual_sweep.csv.

Rows of the two-lane configuration at tt, from ``signoff run signoff/phase_rotator_dual.toml`` in
that run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst result
     - Where
     - Status
     - From
   * - dual_quadrature
     - min -4.0 max 4.0 deg
     - 0.1271 deg
     - tt 1 GHz
     - met
     - extracted front end, schematic rest
   * - dual_amplitude
     - min -0.5 max 0.5 dB
     - 0.01271 dB
     - tt 1 GHz
     - met
     - extracted front end, schematic rest
   * - dual_quadrature_settled
     - max 0.1 deg
     - 0.03007 deg
     - tt 1 GHz
     - met
     - extracted front end, schematic rest
   * - dual_amplitude_settled
     - max 0.025 dB
     - 0.0009532 dB
     - tt 1 GHz
     - met
     - extracted front end, schematic rest
   * - dual_code_edges
     - max 4.0 deg
     - 1.17 deg
     - tt 1 GHz
     - met
     - extracted front end, schematic rest
   * - dual_code_settled
     - max 0.1 deg
     - 0.03405 deg
     - tt 1 GHz
     - met
     - extracted front end, schematic rest
   * - lane_pull
     - max 1.0 deg
     - 0.8143 deg
     - tt 1 GHz
     - met
     - extracted front end, schematic rest
   * - lane_wake
     - max 150 ns
     - 105 ns
     - tt 1 GHz
     - met
     - extracted front end, schematic rest
   * - lane_ready
     - max 150 ns
     - 140.3 ns
     - tt 1 GHz
     - met
     - extracted front end, schematic rest
   * - lane_ready_after_settled
     - max 0 ns
     - -35.27 ns
     - tt 1 GHz
     - met
     - extracted front end, schematic rest
   * - dual_power
     - max 50 mW
     - 49.48 mW
     - tt 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - one_lane_power
     - max 30 mW
     - 29.04 mW
     - tt 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - one_lane_swing
     - min 300 mVppd
     - 437.9 mVppd
     - tt 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - dual_power_settled
     - max 1.0 %
     - 0.6308 %
     - tt 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - asleep_lane_bias
     - max 0.1 uA
     - 0.0434 uA
     - tt 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - dual_standby
     - max 2 uA
     - 0.007767 uA
     - tt
     - met
     - extracted front end, schematic rest
   * - dual_standby_settled
     - max 0.2 uA
     - 0.0001576 uA
     - tt
     - met
     - extracted front end, schematic rest
   * - dual_residue_crossed
     - max 0.333
     - 0.2958
     - ff_rc_low_hot 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - dual_residue_margin
     - max 0.2997
     - 0.2958
     - ff_rc_low_hot 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - dual_residue_settled
     - max 0.01
     - 0.003726
     - ff_rc_low_hot 1.4 GHz
     - met
     - extracted front end, schematic rest
   * - dual_sequencer_checks
     - max 0
     - 0
     - tt
     - met
     - RTL in Icarus
   * - dual_sequencer_reset
     - max 0
     - 0
     - tt
     - met
     - RTL in Icarus
   * - dual_sequencer_routing
     - max 0
     - 0
     - tt
     - met
     - routed sequencer
   * - dual_sequencer_setup
     - min 0 ns
     - 2.195 ns
     - tt
     - met
     - routed sequencer
   * - dual_sequencer_hold
     - min 0 ns
     - 0.1511 ns
     - tt
     - met
     - routed sequencer

Power in each state at tt and 1.4 GHz, both lanes at code (15, 0) (power and standby testbenches).
Each lane's share is the drop in supply current when it sleeps, and the rest is the shared
receiver, filters and bias.

.. list-table::
   :header-rows: 1

   * - State
     - Power
     - Supply current
     - Swing of the running lane
   * - both lanes awake
     - 49.48 mW
     - 27.49 mA
     -
   * - lane a asleep
     - 28.97 mW
     - 16.09 mA
     - 446.2 mVppd (lane b)
   * - lane b asleep
     - 29.04 mW
     - 16.14 mA
     - 437.9 mVppd (lane a)
   * - both asleep, clocks running
     - 0.0078 uA
     -
     -

The shared part draws 4.74 mA and the lanes 11.40 and 11.36 mA. The bias branches of
a sleeping lane carry 0.043 uA 30 ns after its sleep, falling as their gates discharge, and so
its modulator, summing filter and buffer carry no current. Its amplifier tails fall with their
bias diode's gate, as after a power-down of the single-lane macro. In the lanes testbench
(tt, 1.0 GHz, one transient of 1.1 us with the sequencer's RTL) both lanes wake together, each
sleeps and wakes again while the other runs, and each steps through the codes of the codes
testbench while the other rests at (15, 0):

.. list-table::
   :header-rows: 1

   * - Figure
     - Lane a
     - Lane b
   * - largest pull while the other lane sleeps and wakes
     - 0.81 deg
     - 0.78 deg
   * - largest pull while the other lane steps through its codes
     - 0.12 deg
     - 0.14 deg
   * - wake-up, both lanes released together
     - 105 ns
     - 105 ns
   * - wake-up while the other lane runs
     - 94 ns
     - 94 ns
   * - ``ready`` after the release
     - 140.3 ns
     - 140.3 ns
   * - worst code edge error
     - 1.17 deg
     - 1.16 deg

The sweep (``make dual-sweep``) runs the same benches at ss_hot and ff_cold, the two-lane
quadrature and amplitude with 20 mismatch samples at ff_cold, and the residue at ff_rc_low_hot,
1.4 GHz. Its record, doc/records/dual_sweep.csv, is generated by tools/dual_sweep.py from those runs
on commit 7cacb61:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - Figure
     - Status
   * - dual_quadrature
     - min -4.0 max 4.0 deg
     - ff_cold, 1 GHz
     - -1.30575 deg
     - met
   * - dual_quadrature
     - min -4.0 max 4.0 deg
     - ff_cold, 1 GHz, mean of 20 samples
     - -1.30088 deg
     - met
   * - dual_quadrature
     - min -4.0 max 4.0 deg
     - ff_cold, 1 GHz, 3sigma of 20 samples
     - -2.44038 to -0.161384 deg
     - met
   * - dual_quadrature
     - min -4.0 max 4.0 deg
     - ss_hot, 1 GHz
     - 0.782924 deg
     - met
   * - dual_amplitude
     - min -0.5 max 0.5 dB
     - ff_cold, 1 GHz
     - -0.00602529 dB
     - met
   * - dual_amplitude
     - min -0.5 max 0.5 dB
     - ff_cold, 1 GHz, mean of 20 samples
     - 0.0333421 dB
     - met
   * - dual_amplitude
     - min -0.5 max 0.5 dB
     - ff_cold, 1 GHz, 3sigma of 20 samples
     - -0.275584 to 0.342269 dB
     - met
   * - dual_amplitude
     - min -0.5 max 0.5 dB
     - ss_hot, 1 GHz
     - 0.00854415 dB
     - met
   * - dual_quadrature_settled
     - max 0.1 deg
     - ff_cold, 1 GHz
     - 0.0139637 deg
     - met
   * - dual_quadrature_settled
     - max 0.1 deg
     - ff_cold, 1 GHz, mean of 20 samples
     - 0.013037 deg
     - met
   * - dual_quadrature_settled
     - max 0.1 deg
     - ff_cold, 1 GHz, 3sigma of 20 samples
     - 0.00027343 to 0.0258007 deg
     - met
   * - dual_quadrature_settled
     - max 0.1 deg
     - ss_hot, 1 GHz
     - 0.00566019 deg
     - met
   * - dual_amplitude_settled
     - max 0.025 dB
     - ff_cold, 1 GHz
     - 0.000127417 dB
     - met
   * - dual_amplitude_settled
     - max 0.025 dB
     - ff_cold, 1 GHz, mean of 20 samples
     - 0.000635986 dB
     - met
   * - dual_amplitude_settled
     - max 0.025 dB
     - ff_cold, 1 GHz, 3sigma of 20 samples
     - -0.000443501 to 0.00171547 dB
     - met
   * - dual_amplitude_settled
     - max 0.025 dB
     - ss_hot, 1 GHz
     - 0.00457004 dB
     - met
   * - dual_code_edges
     - max 4.0 deg
     - ff_cold, 1 GHz
     - 1.15297 deg
     - met
   * - dual_code_edges
     - max 4.0 deg
     - ss_hot, 1 GHz
     - 2.29064 deg
     - met
   * - dual_code_settled
     - max 0.1 deg
     - ff_cold, 1 GHz
     - 0.030807 deg
     - met
   * - dual_code_settled
     - max 0.1 deg
     - ss_hot, 1 GHz
     - 0.461941 deg
     - missed
   * - lane_pull
     - max 1.0 deg
     - ff_cold, 1 GHz
     - 0.93389 deg
     - met
   * - lane_pull
     - max 1.0 deg
     - ss_hot, 1 GHz
     - 0.762246 deg
     - met
   * - lane_wake
     - max 150 ns
     - ff_cold, 1 GHz
     - 98 ns
     - met
   * - lane_wake
     - max 150 ns
     - ss_hot, 1 GHz
     - 116 ns
     - met
   * - lane_ready
     - max 150 ns
     - ff_cold, 1 GHz
     - 140.279 ns
     - met
   * - lane_ready
     - max 150 ns
     - ss_hot, 1 GHz
     - 140.288 ns
     - met
   * - lane_ready_after_settled
     - max 0 ns
     - ff_cold, 1 GHz
     - -42.2793 ns
     - met
   * - lane_ready_after_settled
     - max 0 ns
     - ss_hot, 1 GHz
     - -24.287 ns
     - met
   * - dual_power
     - max 50 mW
     - ff_cold, 1.4 GHz
     - 57.8237 mW
     - missed
   * - dual_power
     - max 50 mW
     - ss_hot, 1.4 GHz
     - 40.8748 mW
     - met
   * - one_lane_power
     - max 30 mW
     - ff_cold, 1.4 GHz
     - 33.8718 mW
     - missed
   * - one_lane_power
     - max 30 mW
     - ss_hot, 1.4 GHz
     - 24.1478 mW
     - met
   * - one_lane_swing
     - min 300 mVppd
     - ff_cold, 1.4 GHz
     - 342.99 mVppd
     - met
   * - one_lane_swing
     - min 300 mVppd
     - ss_hot, 1.4 GHz
     - 464.821 mVppd
     - met
   * - dual_power_settled
     - max 1.0 %
     - ff_cold, 1.4 GHz
     - 0.679508 %
     - met
   * - dual_power_settled
     - max 1.0 %
     - ss_hot, 1.4 GHz
     - 0.702099 %
     - met
   * - asleep_lane_bias
     - max 0.1 uA
     - ff_cold, 1.4 GHz
     - 0.0633333 uA
     - met
   * - asleep_lane_bias
     - max 0.1 uA
     - ss_hot, 1.4 GHz
     - 0.0732986 uA
     - met
   * - dual_standby
     - max 2 uA
     - ff_cold
     - 0.0130242 uA
     - met
   * - dual_standby
     - max 2 uA
     - ss_hot
     - 0.0352735 uA
     - met
   * - dual_standby_settled
     - max 0.2 uA
     - ff_cold
     - 0.00043568 uA
     - met
   * - dual_standby_settled
     - max 0.2 uA
     - ss_hot
     - 0.00066356 uA
     - met
   * - dual_residue_crossed
     - max 0.333
     - ff_rc_low_hot, 1.4 GHz
     - 0.295795
     - met
   * - dual_residue_margin
     - max 0.2997
     - ff_rc_low_hot, 1.4 GHz
     - 0.295795
     - met
   * - dual_residue_settled
     - max 0.01
     - ff_rc_low_hot, 1.4 GHz
     - 0.00372717
     - met

.. image:: plots/front_end_dual_layout.png

The two-lane core places the same leaf cells around the polyphase filter: the I amplifiers of both
lanes left of it and the Q amplifiers right of it, mirrored about the centre line of its output
tracks, so every filter output reaches the two amplifiers of its axis by tracks of equal length
(60 um, about 5 fF each). Lane a's bias diode sits above the filter between its pair and lane b's
below it. The harmonic filter and the filter buffer's own diode are placed apart, below the lanes.
The wire estimates of the two-lane netlist are the drawn tracks' lengths with the kit's area and
fringe capacitance, from build/layout/dual_tracks.txt, which ``make layout`` writes.
