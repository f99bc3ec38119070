# lamquad phase rotator

A Cartesian phase rotator hard macro on SKY130 for the clock-recovery lanes of an optical-link
receiver. It rotates a 0.7 to 1.4 GHz differential clock through 360 degrees under a 10-bit code
(a sign and four magnitude bits per axis) at 1.62 to 1.98 V and 0 to 100 C. A limiting CML receiver
drives a tuned harmonic filter and an RC-CR polyphase filter, both set by one 4-bit tuning word
through bootstrapped res_high_po banks. Two limiting amplifiers restore I and Q, an IQ vector
modulator with complementary dummy trees and neutralized pairs sums them with signed binary
weights. A summing filter of three poles on the same tuning word, with AC-coupled linear gain, turns
the staircase sum into a clock whose zero crossings sit on the code angle, and a degenerated CML
buffer drives the lane's sampling latch. A gated bias mirrors the reference current, and a
SystemVerilog sequencer wakes the blocks in order after `pd` falls. The front end from the harmonic
filter to the amplifiers is drawn with klayout.db in `layout/`, a file a block. A two-lane macro
that shares the receiver and both filters is described under Two lanes.

```
 clk_p/n -> clock_receiver -> harmonic_filter -> polyphase_filter -+-> limiting_amplifier I -+-> vector_modulator -> summing_filter -> output_buffer -> out_p/n
                              (2 tuned poles,    (RC-CR)           +-> limiting_amplifier Q -+     ^ code[9:0]     (3 tuned poles,
                               buffer)                                  amplifier_bias                              2 gain stages)
                              8 x tuning_bank, 6 x pfet_tuning_bank <- tune[3:0]
 iref -> bias_gate -> ib_rx, ib_filter, bias_lane -> ib_amp, ib_mod, ib_buf     pd, ctl_clk -> wake_sequencer -> en_bias, en_front, en_back, ready
```

## Results

The table below was written from the report of `.ci/run` in a clean clone of commit ec6ee40, the
first with the second lane, run on six of the machine's eight cores (58.7 minutes, beside the
two-lane sweep). It ended SIGNOFF FAIL on two items. The swing at ss_cold, 0 C read 180.4 mVppd,
because the nfet drain switches of the modulator and buffer branches had too little gate drive
there, and one mismatch run of the codes testbench stopped on a small code still moving 0.9 deg.
Commit 7cacb61 mends both. Its transmission-gate switches give 602.1 and 474.4 mVppd at 0 and
100 C (swing testbench, ss_cold, 1.4 GHz), and the stopped run's waveform read again by its
measurement gives a ring edge error of 2.61 deg. The clean-clone run of commit 7cacb61 had not ended
when this table was written, so its figures are not in it.

The quadrature and amplitude rows with mismatch were run at tt, ss_cold, ss_hot and ff_cold only,
and not at ff_rc_low_hot or the crossed corners. The power-down current is the settled figure.
Right after `pd` the amplifier tails still follow their bias diode's gate as it discharges through
the diode alone, so the supply current starts far higher and falls under the specification's 2 uA
only long after the wake-up time.

<!-- results table: written by tools/results_table.py from build/signoff/phase_rotator/report.json -->
Sign-off verdict of this report: FAIL. Figures are worst cases over
the corners and samples of each row, from `signoff run signoff/phase_rotator.toml`.

| Row | Limit | Worst result | Where | Status | From |
|---|---|---|---|---|---|
| quadrature | min -4.0 max 4.0 deg | -2.372 deg | ff_cold 1 GHz, 3sigma of 20 samples | met | extracted front end, schematic rest |
| amplitude | min -0.5 max 0.5 dB | -0.3477 dB | ss_cold 1 GHz, 3sigma of 20 samples | met | extracted front end, schematic rest |
| quadrature_band | min -3.0 max 3.0 deg | 1.441 deg | ss_hot 1.4 GHz | met (stretch) | extracted front end, schematic rest |
| code_phase | max 4.0 deg | 2.916 deg | ss_hot 1.4 GHz | met | extracted front end, schematic rest |
| code_phase_model | max 4.0 deg | 2.187 deg | ff_cold 0.7 GHz | met | model |
| model_agreement | max 2.0 deg | 1.033 deg | ff_rc_low_hot 1 GHz | met | model against extracted front end, schematic rest |
| jitter_estimate | none | 3054 fs | tt 1 GHz | measured, no limit (stretch) | model |
| swing | min 300 mVppd | 180.4 mVppd | ss_cold 1.4 GHz 0 C | missed | extracted front end, schematic rest |
| active_power | max 30 mW | 28.97 mW | tt 1.4 GHz | met | extracted front end, schematic rest |
| standby_current | max 2 uA | 0.00495 uA | tt | met | extracted front end, schematic rest |
| wake_up | max 150 ns | 97 ns | ff_rc_low_hot 1 GHz | met | extracted front end, schematic rest, sequencer RTL in Icarus |
| function_typical | max 4.0 deg | 0.3605 deg | tt 1 GHz | met | extracted front end, schematic rest, sequencer RTL in Icarus |
| function | max 4.0 deg | 1.019 deg | ff_cold 1 GHz | met | extracted front end, schematic rest, sequencer RTL in Icarus |
| sequencer_checks | max 0 | 0 | tt | met | RTL in Icarus |
| sequencer_reset | max 0 | 0 | tt | met | RTL in Icarus |
| sequencer_routing | max 0 | 0 | tt | met | routed sequencer |
| sequencer_setup | min 0 ns | 2.188 ns | tt | met | routed sequencer |
| sequencer_hold | min 0 ns | 0.1361 ns | tt | met | routed sequencer |
| ready_after_settled | max 0 ns | -43.27 ns | ff_rc_low_hot 1 GHz | met | extracted front end, schematic rest, sequencer RTL in Icarus |
| ready_time | max 150 ns | 140.3 ns | ss_cold 1 GHz | met | extracted front end, schematic rest, sequencer RTL in Icarus |
| ready_margin | max -10 ns | -43.27 ns | ff_rc_low_hot 1 GHz | met | extracted front end, schematic rest, sequencer RTL in Icarus |
| residue_cut | max 0.333 | 0.08204 | ff_rc_low_hot 1 GHz | met | extracted front end, schematic rest |
| residue_cut_crossed | max 0.333 | 0.2713 | ff_rc_low_hot 1.4 GHz | met | extracted front end, schematic rest |
| residue_cut_crossed_margin | max 0.2997 | 0.2713 | ff_rc_low_hot 1.4 GHz | met | extracted front end, schematic rest |
| standby_current_crossed | max 2 uA | 0.1047 uA | ff_rc_low_hot | met | extracted front end, schematic rest |
| code_edge_phase | max 4.0 deg | 2.761 deg | ss_hot 1.4 GHz | met | extracted front end, schematic rest |
| code_edge_phase_mismatch | max 4.0 deg | 2.945 deg | tt 1 GHz sample 6 | met | extracted front end, schematic rest |
| code_edge_phase_small_mismatch | max 4.0 deg | 180 deg | tt 1 GHz sample 3 | missed (stretch) | extracted front end, schematic rest |
| code_phase_model_typical | max 4.0 deg | 1.663 deg | tt 1 GHz | met | model |
| code_settled | max 0.1 deg | 0.05165 deg | ss_hot 1.4 GHz | met | extracted front end, schematic rest |
| code_edge_phase_mismatch_slow | max 4.0 deg |  |  | not measured |  |
| code_edge_phase_small_mismatch_slow | max 4.0 deg |  |  | not measured (stretch) |  |
| rotate_settled | max 0.1 deg | 0.04426 deg | ss_cold 1 GHz | met | extracted front end, schematic rest, sequencer RTL in Icarus |
| agreement_settled | max 0.1 deg | 0.03958 deg | ss_hot 1 GHz | met | model against extracted front end, schematic rest |
| quadrature_settled | max 0.1 deg | 0.04388 deg | ff_rc_low_hot 0.7 GHz | met | extracted front end, schematic rest |
| amplitude_settled | max 0.025 dB | 0.01669 dB | ss_hot 1.4 GHz | met | extracted front end, schematic rest |
| quadrature_settled_mismatch | max 0.1 deg | 0.04662 deg | tt 1 GHz sample 5 | met | extracted front end, schematic rest |
| amplitude_settled_mismatch | max 0.025 dB | 0.01763 dB | ss_hot 1 GHz sample 5 | met | extracted front end, schematic rest |
| swing_settled | max 1.0 % | 0.8633 % | ss_cold 1.4 GHz 100 C | met | extracted front end, schematic rest |
| residue_settled | max 0.01 | 0.006382 | ss_hot 1 GHz | met | extracted front end, schematic rest |
| residue_crossed_settled | max 0.01 | 0.003336 | ff_rc_low_hot 1.4 GHz | met | extracted front end, schematic rest |
| power_settled | max 1.0 % | 6.214e-05 % | tt 1.4 GHz | met | extracted front end, schematic rest |
| standby_settled | max 0.2 uA | 0.0001575 uA | tt | met | extracted front end, schematic rest |
| model_settled | max 0.1 deg | 0.02908 deg | ff_rc_low_hot 1.4 GHz | met | model |
| phase_table_dnl | none | 0.3332 LSB | tt 0.7 GHz | measured, no limit (stretch) | model |
| phase_table_inl | none | -0.3293 LSB | tt 0.7 GHz | measured, no limit (stretch) | model |
| phase_table_monotonic | none | 1 | tt 0.7 GHz | measured, no limit (stretch) | model |
| supply_ripple | none | 0.07993 deg/mV | tt 1 GHz | measured, no limit (stretch) | extracted front end, schematic rest |
| supply_ripple_settled | max 0.1 deg | 0.000215 deg | ss_hot 1 GHz | met | extracted front end, schematic rest |
<!-- end of results table -->

## Commands

| Command | What it does |
|---|---|
| `make main` | builds the sequencer netlist and runs the rotate testbench at the typical corner and 1.0 GHz, printing its figures (about 2 minutes) |
| `make test` | builds everything, runs the unit tests (which include tools/implant_check.py on every drawn layout), and runs `signoff run` on every configuration in `signoff/` |
| `make -j 8 dual-sweep` | runs the two-lane testbenches at ss_hot and ff_cold, the two-lane quadrature and amplitude with 20 mismatch samples at ff_cold, and the residue at ff_rc_low_hot, 1.4 GHz, and writes every row's figure with its limit to doc/records/dual_sweep.csv |
| `make -j 8 codes-all` | runs every one of the 1020 codes on transistors at tt and 1.0 GHz in 16 chunks, runs the model at the same corner, and writes both to doc/records/codes_all_tt_1g0.csv (about 3.7 CPU hours, 33 minutes with `-j 8`) |
| `python3 -m model errors BLOCKS --corner NAME [--word W] [--code C]` | phase and amplitude error of every code, or of the codes given, from the block runs that the model bench saved in its run folder (blocks.json) |
| `python3 -m model table [--blocks BLOCKS --corner NAME [--word W] \| --record CSV]` | the table of 64 equally spaced phases built from the ring codes, with its DNL, INL and monotonicity, ideal, from the model's block runs or from the every-code record |

On a fresh machine both commands first make a Python virtual environment in `build/venv` (with access
to the system's packages) and install `requirements.txt` into it, because Debian's own `python3`
refuses `pip install` outside one. The unit tests and the benches' measurement scripts then run in
that environment. `.ci/run` installs `make` and `python3-venv` from Debian where they are missing,
checks that the other tools are present, and calls `make all` and `make test`.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which lists what is still unmet or not built, with its reason.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk_p, clk_n | in | CML clock, 0.7 to 1.4 GHz, 200 to 800 mVppd, AC-coupled inside |
| tune[3:0] | in | tuning word, static, 1.8 V logic |
| code[9:0] | in | {I sign, I magnitude[3:0], Q sign, Q magnitude[3:0]}, sign 1 is negative |
| iref | in | 50 uA from the chip's PMOS reference mirror on vdd, opened while `en_bias` is low |
| pd | in | power-down, active high, asynchronous |
| ctl_clk | in | 100 MHz control clock, running in power-down too |
| out_p, out_n | out | CML clock into the lane's sampling latch |
| ready | out | high once the output has settled |

The SPICE top `phase_rotator` (circuits/phase_rotator.spice) has `en_bias`, `en_front` and `en_back`
in place of `pd`, `ctl_clk` and `ready`. The standby testbench joins it to the sequencer's gate
netlist, which `make` writes to build/rtl/wake_sequencer.spice from rtl/wake_sequencer.sv. The rotate
testbench runs the sequencer's RTL in Icarus through ngspice's d_cosim and drives the enables through
kit output cells simulated as transistors (benches/sequencer_logic.inc).

## Two lanes

`phase_rotator_dual` (circuits/phase_rotator_dual.spice) is the macro with a second lane that shares
the receiver, the harmonic filter and the polyphase filter with its banks. Each lane (the unit
`rotator_lane`) has its own limiting amplifiers with their bias diode, vector modulator, summing
filter, output buffer, code, power-down and ready, and takes the shared bias lines through a filter of
its own. The shared blocks are biased from branches that follow `en_filter`, so either lane keeps the
clock running for the other. A sleeping lane's modulator, summing filter and buffer carry no current,
its amplifier tails fall with their bias diode's gate, as after a power-down of the single-lane
macro, and the shared blocks carry none once both lanes sleep. Its configuration,
signoff/phase_rotator_dual.toml, holds the two-lane rows at tt, and `make dual-sweep` records them at
ss_hot and ff_cold (doc/records/dual_sweep.csv).

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk_p, clk_n, tune[3:0], iref, ctl_clk | in | as in the single-lane macro, shared |
| pd_a, pd_b | in | power-down of each lane, active high, asynchronous |
| code_a[9:0], code_b[9:0] | in | each lane's code, coded as code[9:0] |
| out_a_p, out_a_n, out_b_p, out_b_n | out | each lane's clock into its sampling latch |
| ready_a, ready_b | out | high once that lane's output has settled |

The sequencer (rtl/wake_sequencer.sv, top `wake_sequencer_dual`) runs the single-lane chain for each
lane from its own `pd`. `en_bias` rises at stage 3 and `en_filter` at stage 5 of whichever lane wakes
first and stay high until both lanes sleep. Each lane's `en_front`, `en_back` and `ready` rise at
stages 5, 7 and 13 of its own chain, so a lane woken while the other runs passes the same count of
control cycles.

The SPICE top `phase_rotator_dual` takes a9 to a0 and b9 to b0 for the codes and six enables
(`en_bias`, `en_filter`, `en_front_a`, `en_back_a`, `en_front_b`, `en_back_b`) in place of
`pd_a`, `pd_b`, `ctl_clk` and the ready outputs. The lanes testbench joins it to the sequencer's RTL
through d_cosim, and the standby testbench to its gate netlist (build/rtl/wake_sequencer_dual.spice).

Power at tt and 1.4 GHz with both lanes at code (15, 0), from the two-lane configuration in the
clean-clone run of commit ec6ee40 (power and standby testbenches):

| State | Power | Supply current | Swing of the running lane |
|---|---|---|---|
| both lanes awake | 49.48 mW | 27.49 mA | |
| lane a asleep | 28.97 mW | 16.09 mA | 446.2 mVppd |
| lane b asleep | 29.04 mW | 16.14 mA | 437.9 mVppd |
| both asleep, clocks running | 0.0078 uA | | |

Of the 27.49 mA, the shared receiver, filters and bias take 4.74 mA and the lanes 11.40 and
11.36 mA, each lane's share taken as the drop when it sleeps. The bias branches of a sleeping lane
carry 0.043 uA 30 ns after its sleep and less after longer. In the same run at tt and 1.0 GHz
(lanes testbench) the edges of a resting lane moved at most 0.81 deg while the other lane slept and
woke, and 0.14 deg while it stepped through its codes. Both lanes woken together were within 5 deg
and 1 dB 105 ns after the release of `pd`, and a lane woken while the other ran after 94 ns,
with `ready` at 140.3 ns. The code edges of both lanes lie within 1.17 and 1.16 deg of their angles. The figures
at ss_hot and ff_cold are in the datasheet (Two lanes).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the levels above (front_end, phase_rotator, phase_rotator_dual) |
| layout/ | the klayout.db drawing of each drawn block, its primitives, both cores and the track report of the two-lane core; `make layout` runs layout/front_end.py into build/layout |
| rtl/ | the wake-up sequencer for any number of lanes, its Yosys script, its logic-model wrappers and the Icarus testbenches of the one-lane and two-lane builds |
| flow/ | the stock OpenROAD flow settings and timing scripts of the one-lane and two-lane sequencers |
| benches/ | ngspice testbenches, the lane latch, the tuning-word search, the measurement script and the sequencer's testbench script |
| model/ | the Python model of the rotator, its block decks and its two command benches (model, agreement) |
| records/ | the configuration of `make codes-all`, whose decks tools/codes_all.py writes |
| signoff/ | the sign-off configurations of the macro and of the two-lane macro, the configurations of the drawn blocks, the locked limits and the pending list |
| tools/ | the netlist writer for the sequencer, the writer of the codes-all decks and table, the writer of the two-lane sweep record, the writers of the results table and the datasheet plots, and the implant check of the drawn layouts |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design notes and the design review; doc/plots is written by tools/plots.py and `make layout`, doc/records by `make codes-all` and `make dual-sweep` |

## Tools

The flow needs ngspice 45, Yosys with `read_slang`, Magic, Netgen, KLayout, Icarus Verilog 13,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A with
sky130_fd_pr and sky130_fd_sc_hd), gcc with ngspice's co-simulation headers (for the rotate
testbench's bridge to Icarus), Python 3 with its `venv` module, GNU make, and `signoff`, the
project's sign-off command, which judges the testbench figures against the locked limits. The Python packages (numpy, scipy, matplotlib, pytest and klayout) come from
`requirements.txt` into `build/venv`.
