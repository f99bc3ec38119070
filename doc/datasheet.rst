Phase rotator datasheet
=======================

The macro rotates a 0.7 to 1.4 GHz differential clock through 360 degrees under a 10-bit Cartesian
code on SKY130 at 1.62 to 1.98 V and 0 to 100 C. The harmonic filter, the polyphase filter with
their eight tuning banks, both limiting amplifiers and their shared bias are drawn, and every
figure below is simulated with those blocks extracted (capacitance only) and the rest as schematics
with estimated wire loads, from ``signoff run signoff/phase_rotator.toml`` (the clean-clone run of ``.ci/run`` on commit 17a865d) unless another run is named.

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
   amplifier outputs on nominal devices. The 16 words cover 0.7 GHz at ff_cold (word 0) to 1.4 GHz at
   ss_hot (word 15). The same word sets the harmonic filter and the summing filter.

Code
   ``code[9:5]`` is the I axis and ``code[4:0]`` the Q axis, each a sign (1 is negative) and a
   magnitude of four bits. The output phase is the angle of (I, Q) measured from code (+15, +0), with
   Q leading I. After a 30 degree step between two codes of the ring (radius 13 to 15.3) the
   output's edges settle to within 1 degree of their final phase in at most 10.0 ns. Any code step
   settles in at most 13.0 ns (codes testbench, every corner and frequency of the sign-off run), and
   a step into one of the smallest codes, (1, 0), (0, 1), (1, 1) and (-1, -1), can leave one to four
   clock periods without a zero crossing while the coupling settles.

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
        - en_back + 9 cycles (about 160 ns in the rotate testbench)

   The enable times were simulated on the sequencer's gate netlist at tt with the release placed
   before and after a control edge. The output's fundamental is within 5 degrees and 1 dB of its
   final value, and its rising and falling edges within 5 degrees of theirs, 86.25 to 88.75 ns after
   the release (rotate testbench, five corners).

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Worst over corners and samples, and where
   * - Quadrature error at 1.0 GHz, mean and 3 sigma of 20 samples
     - 4 deg
     - -2.70 deg at ff_cold
   * - I/Q amplitude mismatch at 1.0 GHz, mean and 3 sigma of 20 samples
     - 0.5 dB
     - -0.29 dB at ss_cold
   * - Phase error of the fundamental, 18 codes
     - 4 deg
     - 2.95 deg at ss_hot, 1.4 GHz
   * - Zero-crossing error, 18 codes, rising and falling edges
     - 4 deg
     - 3.68 deg at ss_hot, 1.4 GHz (1.47 to 3.68 over the 15 corner and frequency points)
   * - Zero-crossing error of the ring codes (radius 13 to 15.3), every one of 10 samples, tt, 1.0 GHz
     - 4 deg
     - 2.59 deg (1.69 to 2.59 over the samples)
   * - Zero-crossing error of codes (1, 0), (0, 1), (1, 1), (-1, -1), 10 samples, tt, 1.0 GHz
     - 4 deg (stretch)
     - 3.7 deg to no crossing at all (180 deg), 9 of 10 samples over 4 deg, not met
   * - Settling of a code step to within 1 degree of its final edge phase
     - none
     - 7.6 to 13.0 ns, worst at ss_hot, 1.0 GHz
   * - Settling of a step between ring codes to within 1 degree
     - none
     - 4.9 to 10.0 ns, worst at ss_hot, 1.4 GHz
   * - Output swing at code (+15, +0), 1.4 GHz, into the lane latch, ss, 1.62 V, 0 and 100 C
     - 300 mVppd
     - 530 mVppd at 100 C (697 at 0 C)
   * - Active power at 1.4 GHz
     - 30 mW
     - 28.2 mW at tt
   * - Power-down supply current, clocks running
     - 2 uA
     - 0.0050 uA at tt
   * - Wake-up to 5 degrees and 1 dB, edges within 5 degrees
     - 150 ns
     - 88.75 ns at ss_hot
   * - Phase error of eight codes after wake-up by the sequencer
     - 4 deg
     - 1.33 deg at ff_cold

.. image:: plots/code_edges.png

Zero-crossing error of the 18 codes of the codes testbench against their angle, rising or falling
edge, whichever is worse, at every corner of the sign-off run, one panel for each frequency.

.. image:: plots/code_phase.png

Phase error of the fundamental of the same codes.

.. image:: plots/wake_up.png

Output of the rotate testbench at tt and 1.0 GHz: release of ``pd``, settling of code (+15, +0),
``ready``, and seven more codes at 45 degree steps.

The three plots are written by tools/plots.py from the run folders of the sign-off run.

Crossed corners
---------------

The locked corners pair slow transistors with high R and C at 1.62 V and fast ones with low R and C
at 1.98 V and 0 C. The crossings below were run once with nominal devices, outside CI, through a
scratch configuration that adds them as corners (``signoff sim`` on commit 4676e08, the same
netlists as above). The first crossing is also a corner of the sign-off run, where its codes
figures come from. The swing testbench runs at 0 and 100 C whatever the crossing's own temperature,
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
     - 1.47 / 2.44 / 2.14
     - 1.47 / 1.56 / 1.96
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
