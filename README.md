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
filter to the amplifiers is drawn in `layout/front_end.py`.

```
 clk_p/n -> clock_receiver -> harmonic_filter -> polyphase_filter -+-> limiting_amplifier I -+-> vector_modulator -> summing_filter -> output_buffer -> out_p/n
                              (2 tuned poles,    (RC-CR)           +-> limiting_amplifier Q -+     ^ code[9:0]     (3 tuned poles,
                               buffer)                                  amplifier_bias                              2 gain stages)
                              8 x tuning_bank, 6 x pfet_tuning_bank <- tune[3:0]
 iref -> bias_gate -> ib_rx, ib_amp, ib_mod, ib_buf          pd, ctl_clk -> wake_sequencer -> en_bias, en_front, en_back, ready
```

## Results

The table below was written from the report of `.ci/run` in a clean clone of commit e95c087, run on
the machine's 8 cores (45.4 minutes), which ended SIGNOFF PASS with all four planted faults caught.

<!-- results table: written by tools/results_table.py from build/signoff/phase_rotator/report.json -->
Sign-off verdict of this report: PASS. Figures are worst cases over
the corners and samples of each row, from `signoff run signoff/phase_rotator.toml`.

| Row | Limit | Worst result | Where | Status | From |
|---|---|---|---|---|---|
| quadrature | min -4.0 max 4.0 deg | -2.702 deg | ff_cold 1 GHz, 3sigma of 20 samples | met | extracted front end, schematic rest |
| amplitude | min -0.5 max 0.5 dB | -0.2867 dB | ff_cold 1 GHz, 3sigma of 20 samples | met | extracted front end, schematic rest |
| quadrature_band | min -3.0 max 3.0 deg | 1.853 deg | ss_hot 1.4 GHz | met (stretch) | extracted front end, schematic rest |
| code_phase | max 4.0 deg | 2.93 deg | ss_hot 1.4 GHz | met | extracted front end, schematic rest |
| code_phase_model | max 4.0 deg | 2.888 deg | ss_hot 1.4 GHz | met | model |
| model_agreement | max 2.0 deg | 1.078 deg | ff_rc_low_hot 1 GHz | met | model against extracted front end, schematic rest |
| jitter_estimate | none | 3155 fs | tt 1 GHz | measured, no limit (stretch) | model |
| swing | min 300 mVppd | 533.8 mVppd | ss_cold 1.4 GHz 100 C | met | extracted front end, schematic rest |
| active_power | max 30 mW | 28.18 mW | tt 1.4 GHz | met | extracted front end, schematic rest |
| standby_current | max 2 uA | 0.00502 uA | tt | met | extracted front end, schematic rest |
| wake_up | max 150 ns | 88.75 ns | ss_hot 1 GHz | met | extracted front end, schematic rest |
| function_typical | max 4.0 deg | 0.375 deg | tt 1 GHz | met | extracted front end, schematic rest |
| function | max 4.0 deg | 1.035 deg | ff_cold 1 GHz | met | extracted front end, schematic rest |
| sequencer_checks | max 0 | 0 | tt | met | RTL in Icarus |
| sequencer_reset | max 0 | 0 | tt | met | RTL in Icarus |
| sequencer_routing | max 0 | 0 | tt | met | routed sequencer |
| sequencer_setup | min 0 ns | 2.029 ns | tt | met | routed sequencer |
| sequencer_hold | min 0 ns | 0.1406 ns | tt | met | routed sequencer |
| ready_after_settled | max 0 ns | -71.76 ns | ss_hot 1 GHz | met | extracted front end, schematic rest |
| residue_cut | max 0.333 | 0.09215 | ff_rc_low_hot 1 GHz | met | extracted front end, schematic rest |
| residue_cut_crossed | max 0.333 | 0.3259 | ff_rc_low_hot 1.4 GHz | met | extracted front end, schematic rest |
| standby_current_crossed | max 2 uA | 0.1193 uA | ff_rc_low_hot | met | extracted front end, schematic rest |
| code_edge_phase | max 4.0 deg | 3.656 deg | ss_hot 1.4 GHz | met | extracted front end, schematic rest |
| code_edge_phase_mismatch | max 4.0 deg | 2.854 deg | tt 1 GHz sample 7 | met | extracted front end, schematic rest |
| code_edge_phase_small_mismatch | max 4.0 deg | 180 deg | tt 1 GHz sample 5 | missed (stretch) | extracted front end, schematic rest |
<!-- end of results table -->

## Commands

| Command | What it does |
|---|---|
| `make main` | builds the sequencer netlist and runs the rotate testbench at the typical corner and 1.0 GHz, printing its figures (about 9 minutes; 556 s in the sign-off run) |
| `make test` | builds everything, runs the unit tests, and runs `signoff run` on every configuration in `signoff/` |
| `make -j 8 codes-all` | runs every one of the 1020 codes on transistors at tt and 1.0 GHz in 16 chunks, runs the model at the same corner, and writes both to doc/records/codes_all_tt_1g0.csv (about 3.7 CPU hours, 33 minutes with `-j 8`) |
| `python3 -m model errors BLOCKS --corner NAME [--word W] [--code C]` | phase and amplitude error of every code, or of the codes given, from the block runs that the model bench saved in its run folder (blocks.json) |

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
in place of `pd`, `ctl_clk` and `ready`. Testbenches join it to the sequencer's gate netlist, which
`make` writes to build/rtl/wake_sequencer.spice from rtl/wake_sequencer.sv.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the levels above (front_end, phase_rotator) |
| layout/ | the klayout.db script of the drawn front end, which `make layout` runs into build/layout |
| rtl/ | the wake-up sequencer, its Yosys script and its two Icarus testbenches |
| benches/ | ngspice testbenches, the lane latch, the tuning-word search, the measurement script and the sequencer's testbench script |
| model/ | the Python model of the rotator, its block decks and its two command benches (model, agreement) |
| records/ | the configuration of `make codes-all`, whose decks tools/codes_all.py writes |
| signoff/ | the sign-off configuration of the macro, the configurations of the drawn blocks, the locked limits and the pending list |
| tools/ | the netlist writer for the sequencer, the writer of the codes-all decks and table, and the writers of the results table and the datasheet plots |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design notes and the design review; doc/plots is written by tools/plots.py and `make layout`, doc/records by `make codes-all` |

## Tools

The flow needs ngspice 45, Yosys with `read_slang`, Magic, Netgen, KLayout, Icarus Verilog 13,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A with
sky130_fd_pr and sky130_fd_sc_hd), Python 3 with its `venv` module, GNU make, and `signoff`, the
project's sign-off command, which judges the testbench figures against the locked limits. The Python packages (numpy, scipy, matplotlib, pytest and klayout) come from
`requirements.txt` into `build/venv`.
