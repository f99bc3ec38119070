Design review
=============

The plan was reviewed before design work from the requirements and the plan alone, and a second
reading of the plan added three cases. The changed architecture of the first transistor-level
version was reviewed again from the requirements and the netlists alone, and so was the summing
filter that followed it. Each finding is kept below with the run that covers it and its result.
Results of the first three tables are from ``signoff run signoff/phase_rotator.toml`` on the
schematic of the first transistor-level version, at the corners of its rows, unless a row names
another run. The last table names its runs.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - 1
     - A 60 ps square clock into the RC-CR filter: the Q path passes the third harmonic three times
       more strongly than I, and limiting turns the shape difference into 6 to 14 degrees of
       quadrature error.
     - high
     - Limiting receiver followed by a harmonic filter of two tracking RC poles, common to I and Q.
     - frontend at tt, 0.7, 1.0 and 1.4 GHz, square clock and a sine of the same amplitude
     - Third harmonic at the polyphase input -27.3, -28.1 and -29.0 dBc. Quadrature +0.09, -0.83 and
       -0.47 deg with the square clock, -0.33, -0.23 and -0.02 deg with the sine.
   * - 2
     - The gate-drain overlap of off trees feeds 0.2 to 0.4 of a unit into the load at 90 degrees, so
       code (+1, +0) errs by 16 to 50 degrees at 1.0 to 1.4 GHz.
     - high
     - Cross-connected neutralizing devices on every driven pair. The codes testbench includes
       (+1, +0), (+0, +1), (+1, +1) and (-1, -1).
     - codes at every corner, 1.4 GHz
     - Worst of the four smallest codes 1.79 deg, at (+0, +1), ss_hot. Row code_phase met.
   * - 3
     - Hard-switched trees make a staircase sum, and a compressing buffer moves the phase by 3.4 to
       9.3 degrees at ss_cold, 0.7 to 1.0 GHz.
     - high
     - Trees within their linear range, buffer degenerated and linear up to code (11, 11).
     - codes at ss_cold, 0.7 GHz, phase at the modulator output beside the buffer output
     - Worst code 1.19 deg at the modulator output and 1.03 deg at the buffer output.
   * - 4
     - At ss, 0 C the pfet_01v8 threshold is about 0.87 V, so the amplifier tails and the follower
       current sources lose their headroom.
     - medium
     - Signal-path PMOS are pfet_01v8_lvt. The present amplifiers use NMOS stages and have no
       followers.
     - frontend at ss_cold, minimum over a cycle
     - Receiver tail Vsd 0.92 V, harmonic-filter buffer tail Vsd 0.62 V, amplifier tail Vds at least
       0.39 V (stage 4), output tail Vds 0.41 V.
   * - 5
     - ``ctl_clk`` keeps running in power-down, and reset flops still draw 13 to 20 uA at 100 MHz.
     - high
     - ``ctl_clk`` gated by ``pd`` in one and2b cell ahead of every flop. The testbenches simulate the
       sequencer's gate netlist as transistors.
     - standby at tt, sequencer as sky130_fd_sc_hd transistors, ``ctl_clk`` running, 10 cycles
     - 0.062 uA for the whole macro. Row standby_current met.
   * - 6
     - Sinking ``iref`` to vss in power-down keeps the chip's 50 uA reference flowing.
     - high
     - The ``iref`` path opens in power-down. Testbenches feed ``iref`` from a kit pfet on vdd.
     - standby at tt, and the planted fault ungated_bias
     - Met as in 5. With the ``iref`` switch tied on, standby reads 50.2 uA and the row fails.
   * - 7
     - ``ready`` rose two cycles after ``en_back``, before the output settled.
     - low
     - ``ready`` later after ``en_back`` (see case C below), and rotate prints the time from
       ``ready`` to settled, with ``pd`` released just after a control edge.
     - rotate at every corner, row ready_after_settled
     - -74.4 to -72.5 ns, so ``ready`` follows settling by at least 72 ns.
   * - 8
     - Separate bias branches and narrow loads give 0.56 to 0.69 dB of 3 sigma I/Q level mismatch
       after limiting.
     - high
     - One shared bias diode between the amplifiers. The output level of the present amplifiers is set
       by one tail and one resistor per amplifier.
     - frontend with 20 samples at every corner
     - Amplifier levels 248 to 306 mVppd. Amplitude mismatch 0.33 dB (mean and 3 sigma, ss_cold).
       Row amplitude met.
   * - 9
     - The CI time left out the planted faults and the later checks.
     - medium
     - Faults on short rows. CPU time per testbench recorded.
     - ``.ci/run`` in a fresh clone on 8 cores
     - 19.5 min wall in all (1169 s from build to verdict) and 100 CPU minutes. Per run, frontend
       about 35 s (plan 25 s), codes about 90 s (plan 120 s), rotate about 8.5 min (plan 180 s),
       standby about 3 min (plan 60 s). Rotate and standby are over their plan, because the
       sequencer's cells and the 2 um modulator units put about a thousand devices in every time
       step. The run on two cores was not made.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - A
     - The filters leave about 29 mV at the amplifiers, a stage gains 3 at most, so neither stage
       limits and the 0.56 dB tuning residue passes almost whole.
     - high
     - Held for the plan and for the first amplifiers. A buffer ends the harmonic filter, and the
       amplifiers limit with six NMOS stages.
     - row residue_cut: limiting testbench at every corner, word one step off its best
     - 0.0023 to 0.0075 of the residue at the filter is left at the amplifier outputs.
   * - B
     - Choosing the tuning word for each mismatch sample hides filter error beyond half a step and
       splits the samples into two groups.
     - medium
     - The word is chosen on nominal devices at each corner and frequency and held for every sample.
     - rows quadrature and amplitude, 20 samples with the word held
     - Met, as in 8.
   * - C
     - ``ready`` can rise at 110 to 120 ns while the output may legally settle as late as 150 ns.
     - low
     - ``ready`` nine control cycles after ``en_back``. Eight were not enough: a release while
       ``ctl_clk`` is high gives a runt first edge, and ``ready`` then rose at 145.8 ns.
     - row ready_after_settled
     - As in 7.

Review of the changed architecture
----------------------------------

The changes under review were the NMOS limiting amplifiers, the buffer at the end of the harmonic
filter, the 1.5 pF receiver coupling, the later ``ready`` and the unit instances of the modulator.
The review simulated the chain at ss_cold, ss_hot and ff_cold, the AC sweeps of every word and the
codes testbench at two corners, and worked the rest by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
     - Result
   * - R1
     - The amplifiers switch fully, so I and Q reach the modulator nearly square (third harmonic
       -12.7 dBc at ss_cold). The weighted sum is a staircase whose zero crossings miss the code
       angle by up to 17 deg at tt and 1.0 GHz, while the phase of the fundamental, which the
       code_phase row measures, is within 1.2 deg. The lane latch samples on the edges.
     - high
     - The codes testbench prints the zero-crossing error, held by the row code_edge_phase of the
       project's configuration.
     - row code_edge_phase, codes at every corner and frequency
     - 9.8 to 23.5 deg, not met, listed in signoff/pending. Tracked poles after the limiter brought it
       to 2.3 deg at ff_cold but cost the swing row (139 mVppd at ss, 100 C), so they were not taken.
   * - R2
     - ``ready`` rises 160 ns after the release of ``pd``, later than the 150 ns wake-up limit.
     - low
     - None. The wake-up limit applies to the output, which settles by 88 ns. ``ready`` must never
       come before the latest settling that the wake_up row allows, which is 150 ns.
     - rotate, ready_ns printed
     - 160.1 to 160.6 ns.
   * - R3
     - At ff_cold the receiver pair keeps 0.24 V Vsd against 0.26 V Vdsat, because its gates return
       to vss and its drains sit at 0.33 V, so its gain falls to 0.8.
     - low
     - The gates return to a mirrored level of about 0.39 V that follows the drains over the
       corners.
     - frontend at every corner, headroom_receiver_pair_v
     - Minimum pair Vsd over a cycle 0.42 V at ff_cold and 0.54 V at ss_cold, 1.0 GHz (0.17 and
       0.25 V before), with the standard-Vt level device of the power-down fix (run of commit
       4676e08). Rows met.
   * - R4
     - The design notes, the sequencer's comment and the amplifier's comment disagreed with the
       netlists, and the README table lacked the residue_cut row.
     - low
     - Corrected.
     - none
     - none

Checked and found to hold: amplifier tail headroom (at least 0.39 V under signal at ss_cold),
tail currents within 8% of plan at ss_cold and 16% at ff_cold, limiting at ss_hot, 1.4 GHz with a
200 mVppd clock (8.1 mVppd at the first stage), the tuning residue (0.52 dB at the filter at ff_cold
cut to 0.006 dB), the tuning range at every corner with 0.24 to 0.36 dB to spare at its ends, the
harmonic-filter buffer's linearity at 800 mVppd, the scale-2 tuning switches (within 4% of a single
finger, 9.6% of their segment at ss_hot), equal loading of the polyphase outputs, the shared
amplifier bias, the 1.5 pF coupling outside the wake-up path, the modulator's tails and
neutralizing devices, and the sequencer's order and synchronizer.

Review of the summing filter
----------------------------

The plan's revision asks for a filter on the modulator's sum: three poles on the tuning word, an AC
coupling, and make-up gain that stays linear up to code (15, 15). Cases V1 to V4 are those of the
plan's own review of that revision. The built circuit, circuits/summing_filter.spice with
circuits/pfet_tuning_bank.spice, was then reviewed from the specification, the plan and the netlists
alone, with simulations under a scratch folder, which gave cases N1 to N7. Runs are ``signoff sim``
of the named testbench, with the polyphase filter, amplifiers and amplifier bias extracted unless
the row says schematic. Rows N2 to N6 give the figures of the clean-clone sign-off run of commit
4676e08, after their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
     - Result
   * - V1
     - The filter passes the code-dependent DC offset of the modulator (10 to 28 mV) and cuts the
       fundamental by 9 dB, so ring-code edges move about 6.5 deg at 1 sigma and code (1, 0) may
       not cross zero.
     - high
     - The filter output is AC-coupled into the second gain stage (150 fF into 6 kOhm). Ring codes
       hold 4 deg in every sample, small codes with mismatch are a stretch row.
     - codes, tt, 1.0 GHz, 10 samples (rows code_edge_phase_mismatch and
       code_edge_phase_small_mismatch)
     - Ring codes 1.68 to 3.09 deg in every sample (schematic). Small codes 6.9 to 180 deg, stretch
       row missed (see N1). Code step settling to 1 deg 7.5 to 13.5 ns.
   * - V2
     - With the word's step, two poles may sit 12% off and leave 3.9 to 4.4 deg at ff_cold,
       0.7 GHz.
     - medium
     - Three poles on the word.
     - codes at ff_cold, 0.7 GHz, on the word and one step off (scratch testbench)
     - 1.75 deg on the word. One step off: 1.39 to 2.41 deg at tt, ff_cold and ss_hot, 0.7 and
       1.4 GHz, and 3.80 deg at ss_hot, 1.4 GHz (word 14 for 15).
   * - V3
     - A limiting make-up stage delays (15, 0) and (1, 0) differently, 5.2 deg per stage at ss,
       1.4 GHz.
     - medium
     - Linear stages with no limiting. codes carries (15, 15) and (-15, -15) beside the small
       codes.
     - codes at ss_cold and ss_hot, 1.4 GHz, makeup_compression_pct
     - Small-code edges against (15, 0) 0.89 to 2.62 deg, (15, 15) 0.74 and 0.95 deg. Compression
       of the make-up stages 2.6 to 4.0%, at most 4.9% at ss_cold, 1.0 GHz.
   * - V4
     - A capacitor bank on the word follows another law than the R banks and misplaces mid-range
       poles.
     - low
     - Every pole is an R bank on the word (pfet_01v8_lvt switches at the modulator's level).
     - AC sweep of the filter against the word at tt (schematic)
     - Every pole moves with the word, but by another law: over words 0 to 15 the polyphase pole
       moves 4.2 times and the three summing poles 2.9, 7.3 and 7.2 times (see N6).
   * - N1
     - With mismatch, the offset of the second gain stage and the buffer comes after the coupling
       (about 30 mV at the output in two of three samples), larger than the 19 to 27 mV of the small
       codes, which then have no zero crossing.
     - high
     - None taken. The plan reports the small codes with mismatch as a stretch figure, because an
       offset of a few mV after the coupling already moves their edges by more than 4 deg. Listed
       in signoff/pending.
     - codes, tt, 1.0 GHz, 10 samples, small_edge_error_deg
     - Stretch row missed in every sample. Ring codes met in every sample.
   * - N2
     - A code step into a small code leaves 1 to 4 clock periods with no zero crossing on nominal
       devices while the coupling settles, because the filter gains more below the clock than at
       it.
     - medium
     - None. A lane steps between codes of the ring, where a 30 deg step keeps its zero crossings
       and settles sooner. Both settling times are stated in the datasheet.
     - codes at every corner, code_settling_ns and ring_settling_ns
     - Every step 7.6 to 13.0 ns, steps between ring codes 4.9 to 10.0 ns, to within 1 deg of the
       final edge phase.
   * - N3
     - The make-up gain raised the buffer's input, so the buffer compresses code (15, 15) by up to
       22.6% at ss_cold, 1.0 GHz.
     - medium
     - The buffer's degeneration is about 240 Ohm and its loads about 400 Ohm at ss, so its gain of
       1.5 to 1.6 is set mostly by a resistor ratio and stays linear to code (15, 15).
     - codes at every corner, compression_pct
     - At most 9.2% at ss_cold, 1.0 GHz, 6.1% of it in the summing filter. Rows met.
   * - N4
     - The filter's output common mode is 0.13 V below the modulator's, which leaves the buffer
       tail at 0.297 V Vds against 0.300 V Vdsat at ss_hot.
     - medium
     - The buffer's tail diode and every tail it feeds are 2.5 times wider, with the ratios kept.
     - operating point of the swing testbench at ss_hot and ss_cold (scratch copy with Vdsat
       probes), and the rows at every corner
     - Buffer tail 0.295 V Vds against 0.203 V Vdsat at ss_hot, 0.289 V against 0.149 V at
       ss_cold. Rows met.
   * - N5
     - Active power 28.7 mW at tt, 1.4 GHz, a margin of 4.4%.
     - medium
     - None. The row is met.
     - power at tt, 1.4 GHz (row active_power)
     - 28.2 mW, a margin of 6%.
   * - N6
     - Poles 2 and 3 are formed with gate capacitance and do not follow the polyphase pole, so the
       edge margin at ss_hot, 1.4 GHz is 6.5%.
     - medium
     - None. MIM capacitors on poles 2 and 3 were tried and lost gain (design notes), and the row
       holds at every corner and at the six crossings.
     - codes at every corner and frequency (row code_edge_phase)
     - 3.68 deg against 4 deg at ss_hot, 1.4 GHz, a margin of 8%.
   * - N7
     - The banks of the filter add about 2.8 mV rms of noise at its output (scratch ``.noise`` run
       at ss_hot), about 1.8 ps rms at code (15, 0).
     - low
     - The model's jitter estimate takes the back end's output noise at rest, filter banks
       included, and lists it apart from the front end's.
     - model bench at every locked corner, 1.0 GHz
     - Back-end output noise 2.2 to 4.0 mV rms and 1.42 to 4.75 ps of the jitter estimate at
       1.0 GHz (1.84 ps at tt, 4.75 ps at ff_rc_low_hot), sign-off run of commit e95c087.

Checked and found to hold: standby current 0.063 uA at tt (0.0048 uA after the power-down fix),
wake-up 87.75 and 88.5 ns at ss_cold and ss_hot, third-harmonic suppression from the modulator to the output of 20.4 to 24.3 dB at every
locked corner from 0.7 to 1.4 GHz, the pfet bank switches (1.30 to 1.70 V of overdrive on, on
resistance 4.5 to 7.1% of the largest segment, off gates 0.28 to 0.30 V above the channel), the
filter's tail currents (474 to 546 uA) and headroom (tail Vds 0.36 to 0.85 V, pairs at least
0.57 V at code (15, 15)), the loading of the modulator by the filter (common to every code), and the
coupling's corner (about 115 MHz at ss_cold).

Review of the sign-off budget revision
--------------------------------------

A review of the waveforms of the signed-off run of commit b215de1 found figures read before the
output had settled, a ``ready`` later than the wake-up limit, a mismatch row that left out the worst
corner and a run too heavy for a 2-core machine. The plan's own review of that revision added D3 and
D5. Results are from the clean-clone run of ``.ci/run`` on commit e5103ba (8 cores) unless a row
names another run, and the commit after it changed only the figure that rotate_settled holds.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - S1
     - The codes testbench measured its reference (15, 0) 38 ns after start-up. At ss_hot, 1.4 GHz
       its edges moved 0.90 deg between the last two groups of four cycles, every edge error of
       that corner leaned one way, and (1, 0) moved 1.87 deg over its last eight cycles at ss_hot,
       1.0 GHz.
     - high
     - Reference held through 60 ns of start-up and measured again at the end of the run, each code
       8.5 ns and eight cycles, coupling bias resistors of the summing filter 2 kohm instead of 6.
     - codes at every corner and frequency, row code_settled (0.1 deg), and agreement_settled
     - Worst drift 0.072 deg and return 0.069 deg at ss_hot, 1.4 GHz. code_edge_phase fell from
       3.656 to 2.874 deg and code_phase moved from 2.930 to 2.987 deg.
   * - S2
     - A step from (15, 0) to (8, -9) at ss_hot, 1.25 GHz still moved 3 to 4 deg a cycle at the end
       of its 17 ns segment, while the datasheet stated 13 ns for any step, because the settling was
       taken against each segment's own end.
     - medium
     - Step settling is taken against a final value that moved less than half the settling band over
       the four cycles before it, and the measurement stops otherwise.
     - codes at every corner and frequency, code_settling_ns and ring_settling_ns
     - Every step of the codes testbench within 1 deg of its settled edges in at most 7.34 ns
       (ss_hot, 1.0 GHz), and every 30 deg ring step in at most 5.35 ns (ss_hot, 0.7 GHz).
   * - S3
     - A 200 mVppd sine clock at ss_cold gave 1.66 dB of I/Q amplitude at the frontend testbench's
       16 ns stop and 0.006 dB at 64 ns. The I amplifier recovers slowly from the start-up step.
     - medium
     - The frontend clock starts softly after the word search and every waveform is read at 24 ns,
       with the 400 mVppd square, a 200 mVppd sine and an 800 mVppd square. A faster receiver
       coupling did not help (design notes).
     - frontend at every corner and frequency and in every mismatch sample, rows quadrature_settled,
       amplitude_settled and their mismatch rows
     - Worst drift 0.059 deg and 0.020 dB (mismatch samples), 0.045 deg and 0.017 dB (nominal).
       quadrature_band fell from 1.853 to 1.495 deg at ss_hot, 1.4 GHz.
   * - S4
     - ``ready`` rose 157.5 to 164.5 ns after the release of ``pd`` at ss_hot, past the 150 ns allowed
       for the wake-up.
     - high
     - ``ready`` from stage 13 of a 14-stage chain.
     - rotate at every corner, rows ready_time (150 ns) and ready_margin (-10 ns); sequencer bench
     - ``ready`` at 140.3 ns at every corner, 41.8 to 43.8 ns after the output settled.
   * - S5
     - Ring-code edges with mismatch at ss_hot, 1.4 GHz reached 4.11 deg in one of five samples, with
       the reference not yet settled, while the mismatch row sampled tt, 1.0 GHz only.
     - medium
     - Row code_edge_phase_mismatch_slow with five samples at ss_hot, 1.4 GHz, and the small codes'
       stretch row beside it.
     - codes with five samples at ss_hot, 1.4 GHz
     - Worst ring edge 2.823 deg (sample 3). The small codes miss in every sample, worst sample 5
       with no edge (stretch, pending).
   * - S6
     - The run took about 205 CPU minutes, about 105 minutes on 2 cores.
     - medium
     - See D3.
     - see D3
     - see D3
   * - D3
     - The listed levers leave the macro's configuration near 165 CPU minutes, and 180 in all would
       take about 130 minutes on 2 cores.
     - medium
     - Bisection word search (four or five ac points instead of sixteen, the same word at all 15
       corner and frequency points), frontend deck ending at the modulator, the sequencer's RTL in
       Icarus in rotate with the search on the macro itself, the tree-weight fault on one model
       run at tt, 1.0 GHz, and the agreement bench reading the codes testbench's waveform and the
       model bench's block runs at its point.
     - ``.ci/run`` timed in a clean clone on 8 cores and under ``taskset -c 0,1``
     - Not met. 227.3 CPU minutes and 32.9 minutes on 8 cores, and 223.2 CPU minutes and 113.1
       minutes under ``taskset -c 0,1`` (commit 1872075, SIGNOFF PASS), against 231.5 and 210.1
       before. The agreement bench's 27 CPU minutes are out, while the unchanged benches ran 2 to 62%
       slower than on the day of commit d6da7ad. The codes testbench's 30 runs take 100 to 130 CPU
       minutes at the length that settling sets (Testbench time, design notes, signoff/pending).
   * - D5
     - ``ready`` from stage 14 could rise at 150.9 ns after a release that loses its runt first
       edge, and neither testbench showed the lost edge.
     - low
     - ``ready`` from stage 13. The reference model accepts either count of the first edge, a case
       forces the first gated edge away at each of ten release phases, and rotate's logic model
       holds a release made while ``ctl_clk`` is high until the clock falls.
     - sequencer bench (0 failures), rotate with ``pd`` released 0.1 ns after a rising edge
     - Latest ``ready`` 144.9 ns in the dropped-edge case and 140.3 ns in rotate. With one stage
       more the dropped-edge case misses at five phases (150.9 to 154.9 ns).

Checked and found to hold: the same tuning word from the bisection as from the full sweep at every
locked corner and the hot fast crossing at 0.7, 1.0 and 1.4 GHz and in mismatch runs, the frontend
figures of the shortened deck (within 0.0003 deg and 0.0001 dB at tt and ss_hot, nominal and three
samples), the logic-model sequencer against its netlist as transistors (``wake_ns`` within 0.25 ns
and ``ready_ns`` within 0.26 ns at tt and ss_hot), and the routed sequencer after the shorter chain
(no violation, 2.187 ns setup and 0.136 ns hold slack).

Review of the two-lane revision
------------------------------

The plan's review of the two-lane macro found three faults (D1, D2 and D4), and its first
simulation a fourth (T1). Results are from the clean-clone run of ``.ci/run`` on commit ec6ee40
(6 cores) and from ``make dual-sweep`` on the same commit, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - D1
     - The harmonic filter's buffer tail mirrored the amplifier bias diode, which the front enable
       switches. With a diode in each lane, lane a asleep would turn off the shared filter and
       leave lane b amplifying offset, while its power still passed.
     - high
     - The receiver and filter branches follow ``en_filter``, the OR of the lanes' front stages, and
       the buffer tail mirrors its own diode (filter_bias). Each lane's branches sit in its own
       bias_lane unit. The planted fault shared_bias_from_lane wires the shared branches to lane
       a's front enable.
     - power (two-lane), one lane asleep in turn, tt, 1.4 GHz; lanes, tt, 1.0 GHz; the fault
     - With either lane asleep the other kept 446.2 and 437.9 mVppd (one_lane_swing, at least 300)
       at 28.97 and 29.04 mW, and its edges moved at most 0.81 deg over the other's sleep and
       wake (lane_pull). The fault was caught by one_lane_swing, which read 0.877158 mVppd.
   * - D2
     - A two-lane run costs about 1.8 times a single-lane run per ns, and the lane rows need about
       1.1 us a corner, too much for three corners in CI.
     - high
     - CI holds the two-lane rows at tt, one merged run per purpose, with the sequencer as a logic
       model behind kit cells as transistors and standby with every cell as transistors.
       ``make dual-sweep`` runs ss_hot, ff_cold and the mismatch samples and records them.
     - CPU time of the two-lane configuration's run folders (Testbench time)
     - Missed. The two-lane configuration costs about 35 CPU minutes against its 25 (lanes
       testbench 21.8, power 3.2 and its fault rerun 3.2, standby 2.6, frontend 2.0, flow 1.6,
       limiting 1.1, each timed alone at tt), and the whole run 281.6 CPU minutes in the run of ec6ee40 (signoff/pending).
   * - D4
     - Four amplifier inputs and the two-lane core's tracks lower the level at the filter outputs
       and push residue_cut_crossed past 0.333 at ff_rc_low_hot, 1.4 GHz, a corner the two-lane rows
       would not run.
     - medium
     - Receiver branch 125 uA instead of 100 uA and filter buffer branch 175 uA instead of 200 uA,
       which raise the level at the filter outputs by 12% (design notes, Four amplifier loads raise
       the residue). Rows dual_residue_margin and residue_cut_crossed_margin hold both macros 10%
       inside the limit.
     - limiting on the two-lane deck and on the macro, ff_rc_low_hot, 1.4 GHz
     - dual_residue_margin 0.2958 (four loads, at most 0.2997) and residue_cut_crossed_margin
       0.271326 in the single-lane macro. The single-lane active power rose from 28.18 to 28.97 mW.
   * - T1
     - A lane's wake or sleep moved the charge of its source-switched mirrors onto the shared gate
       lines, and the resting lane's edges moved by up to 15.6 deg.
     - high
     - Lane branches switched at their drains, and each lane takes the shared lines through
       7 kohm and 0.5 pF (design notes, One lane pulls the other through the shared bias).
     - lanes, tt, 1.0 GHz, and the sweep at ss_hot and ff_cold
     - Largest pull 0.81 deg at tt (sleep and wake) and 0.14 deg while the other lane stepped
       through its codes at tt; 0.76 deg at ss_hot and 0.93 deg at ff_cold in the sweep

Testbench time
--------------

The clean-clone run of ``.ci/run`` on commit ec6ee40, the two-lane macro's first, took 58.7 minutes
and 281.6 CPU minutes under ``taskset -c 2-7``, while ``make dual-sweep`` ran on the same six cores.
Its wall times below are the run folders' summed over a testbench's runs on that loaded machine, so
they stand above CPU time, and the CPU time of each two-lane testbench was taken again alone at tt.
The 2-core run of the same commit, beside it on the other two cores, was stopped after 93 minutes
in the codes testbench to free its cores for the sweep.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - ec6ee40, run folders (min)
     - CPU alone at tt (min)
   * - codes
     - 30
     - 177.3
     -
   * - frontend
     - 95
     - 80.7
     -
   * - rotate
     - 5
     - 23.3
     -
   * - model
     - 15
     - 16.8
     -
   * - standby, ripple, limiting, flow, swing, power, agreement and sequencer of the macro
     - 23
     - 16.7
     -
   * - two-lane lanes
     - 1
     - 33.8
     - 21.8
   * - two-lane power, and its fault
     - 2
     - 6.8 (one run)
     - 6.4
   * - two-lane standby
     - 1
     - 6.3
     - 2.6
   * - two-lane frontend
     - 1
     - 5.0
     - 2.0
   * - two-lane sequencer flow and testbench
     - 2
     - 4.9
     - 1.6
   * - two-lane limiting
     - 1
     - 2.3
     - 1.1

The earlier runs follow.

The clean-clone runs of ``.ci/run`` on commit 1872075 took 32.9 minutes and 227.3 CPU minutes on
8 cores, and 113.1 minutes and 223.2 CPU minutes under ``taskset -c 0,1`` (user and system time of
the whole run, build and unit tests included), each ending SIGNOFF PASS on every configuration with
the planted faults caught. The 2-core run was started after the 8-core one had ended, and three
single-core ngspice runs used other cores during its first 15 minutes and two more for 2 minutes
later. The macro's configuration is held to 140 CPU minutes and a 2-core machine to 90 minutes,
and neither holds (signoff/pending). The 2-core run ended 7 minutes inside CI's 120-minute limit.

The minutes below are the wall time of each run folder summed over a testbench's runs, which on a
loaded machine is close to its CPU time. On 2 cores the four drawn blocks' configurations share
the cores with the first frontend runs, so those folders hold some waiting. The runs of commit
d6da7ad were made beside each other, six cores and two, and those of commit 1872075 one after the
other. The machine's speed moved between the two days. The codes testbench and the model bench did
the same work in both commits and took 20% and 62% longer on 2 cores.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - 1872075, 2 cores
     - 1872075, 8 cores
     - d6da7ad, 2 cores
   * - codes
     - 30
     - 127.3
     - 133.5
     - 106.2
   * - frontend
     - 95
     - 42.8
     - 42.5
     - 39.6
   * - model
     - 15
     - 24.7
     - 26.3
     - 15.2
   * - rotate
     - 5
     - 12.6
     - 12.3
     - 12.3
   * - agreement
     - 5
     - 0.1
     - 1.7 (waiting)
     - 22.9
   * - standby
     - 2
     - 3.6
     - 3.0
     - 2.9
   * - limiting, swing, power
     - 9
     - 3.3
     - 3.0
     - 3.0
   * - ripple
     - 2
     - 1.7
     - 2.3
     - 1.5
   * - sequencer flow and testbench
     - 2
     - 1.7
     - 1.5
     - 1.8
   * - planted faults of the macro (tree weight, ungated bias, sequencer order)
     - 3
     - 2.6
     - 3.3
     - 2.8
   * - analog configurations of the four drawn blocks, with the layout fault
     - 4
     - 7.2
     - 2.6
     - 5.8

The agreement bench reads the codes testbench's waveform and the model bench's block runs at its
point, so it simulates nothing in a sign-off run. On 8 cores it waited about 1.7 minutes in all for
runs of those benches to end. The frontend testbench changes its clock levels without resets, which
saved no time that could be told from the machine's spread (design notes). The codes testbench's
runs hold 444, 379 and 336 ns at 0.7, 1.0 and 1.4 GHz, a 60 ns start-up and 19 segments of 8.5 ns
and eight cycles, the length that the settling of the front end and of a code step sets.

