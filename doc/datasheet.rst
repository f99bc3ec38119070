Phase rotator datasheet
=======================

The macro rotates a 0.7 to 1.4 GHz differential clock through 360 degrees under a 10-bit Cartesian
code on SKY130 at 1.62 to 1.98 V and 0 to 100 C. Every figure below is from the schematic with
estimated wire loads, from ``signoff run signoff/phase_rotator.toml`` unless another run is named.
No layout has been drawn yet.

Operation
---------

The receiver takes the lane clock through on-chip coupling capacitors and limits it. Two RC sections
tuned by the same word as the polyphase filter remove its third harmonic before the I/Q split, and a
linear pfet pair drives the RC-CR polyphase filter. The I and Q outputs of the filter stay 90
degrees apart at any word, while their amplitude ratio is the product of frequency and RC, so the
word is chosen where |Q/I| at the amplifier outputs is closest to one. The amplifiers limit, which
removes what the 13 to 19% word step leaves of that ratio, and drive the vector modulator. The
modulator steers 15 units of 100 uA per axis between driven and dummy pairs, so its load current does
not depend on the code, and the degenerated buffer drives the lane latch.

Tuning word
   The word is static and is chosen at each corner and frequency by an AC sweep of |Q/I| at the
   amplifier outputs on nominal devices. The 16 words cover 0.7 GHz at ff_cold (word 0) to 1.4 GHz at
   ss_hot (word 15).

Code
   ``code[9:5]`` is the I axis and ``code[4:0]`` the Q axis, each a sign (1 is negative) and a
   magnitude of four bits. The output phase is the angle of (I, Q) measured from code (+15, +0), with
   Q leading I.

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
   before and after a control edge. The output is within 5 degrees and 1 dB of its final value 85.75
   to 88 ns after the release (rotate testbench, four corners).

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Worst over corners
     - Where
   * - Quadrature error at 1.0 GHz, mean and 3 sigma of 20 samples
     - 4 deg
     - -1.60 deg
     - ss_cold
   * - I/Q amplitude mismatch at 1.0 GHz, mean and 3 sigma of 20 samples
     - 0.5 dB
     - 0.33 dB
     - ss_cold
   * - Phase error of 16 codes (fundamental)
     - 4 deg
     - 1.79 deg
     - ss_hot, 1.4 GHz
   * - Zero-crossing phase error of 16 codes
     - 4 deg
     - 23.5 deg, not met
     - ff_cold, 0.7 GHz
   * - Output swing at code (+15, +0), 1.4 GHz, into the lane latch
     - 300 mVppd
     - 415 mVppd
     - ss, 1.62 V, 100 C
   * - Active power at 1.4 GHz
     - 30 mW
     - 27.2 mW
     - tt
   * - Power-down supply current, clocks running
     - 2 uA
     - 0.062 uA
     - tt
   * - Wake-up to 5 degrees and 1 dB
     - 150 ns
     - 88 ns
     - ss_hot

.. image:: plots/code_phase.png

Phase error of the 16 codes of the codes testbench at every corner and frequency, taken from the
fundamental of the output.

.. image:: plots/wake_up.png

Output of the rotate testbench at tt and 1.0 GHz: release of ``pd``, settling of code (+15, +0),
``ready``, and seven more codes at 45 degree steps.

Both plots are written by tools/plots.py from the run folders of the sign-off run.
