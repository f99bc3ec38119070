* sparse solver, the same figures as the default one and about a fifth faster
.options klu

* supplies: the macro and its reference leg on vdd, bench-side parts on bench_vdd
* a ripple on the macro's supply when ripple_amp is set
.param ripple_amp=0 ripple_freq=125e6
vdd vdd 0 dc {vdd} sin({vdd} {ripple_amp} {ripple_freq})
vbench bench_vdd 0 {vdd}

* clock source, 50 ohm per side, 400 mVppd square with 60 ps edges, or a sine of sine_amp
* The square starts at its mean, a quarter period into its high phase, so the receiver's coupling
* starts centred. Its corners stay breakpoints of a pwl source, which keep the time steps in step
* with the clock, and the levels are sources, so alter changes them without a reset.
.param clock_cm={vdd-0.3} clock_amp=0.1 sine_amp=0
.param quarter={0.25/freq} clock_omega={2*3.141592653589793*freq}
vclock_shape clock_shape 0 pwl(0 0 30p 1 {quarter-30p} 1 {quarter+30p} -1 {3*quarter-30p} -1 {3*quarter+30p} 1 {5*quarter-30p} 1) r={quarter-30p}
vclock_level clock_level 0 dc {clock_amp}
vsine_level sine_level 0 dc {sine_amp}
vclockp clock_mean_p 0 dc {clock_cm} ac 0.5
vclockn clock_mean_n 0 dc {clock_cm} ac 0.5 180

* soft start
* With soft_level at 1 the swing grows as 1 - exp(-t/2ns). A clock switched on at once leaves a
* step after the filters' delay in the I path, which the I amplifier takes tens of ns to shed.
vsoft_level soft_level 0 dc 0
bclockp clock_soft_p clock_mean_p v=(1-v(soft_level)*exp(-time/2e-9))*(v(clock_level)*v(clock_shape)+v(sine_level)*sin({clock_omega}*time))
bclockn clock_soft_n clock_mean_n v=-(1-v(soft_level)*exp(-time/2e-9))*(v(clock_level)*v(clock_shape)+v(sine_level)*sin({clock_omega}*time))
rclockp clock_soft_p clk_p 50
rclockn clock_soft_n clk_n 50

* iref from the chip's pfet mirror; only the output leg is on vdd
iref_ref ref_gate 0 50u
xref_diode ref_gate ref_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tuning word, set by the search
.param tune_b0=0 tune_b1=0 tune_b2=0 tune_b3=0
vtune0 t0 0 dc {vdd*tune_b0}
vtune1 t1 0 dc {vdd*tune_b1}
vtune2 t2 0 dc {vdd*tune_b2}
vtune3 t3 0 dc {vdd*tune_b3}

* lane latch, clocked by the macro, holding a static data level
.include cml_latch.spice
vdatap data_p 0 {vdd-0.2}
vdatan data_n 0 {vdd-0.4}
xlatch data_p data_n out_p out_n latch_p latch_n bench_vdd 0 cml_latch
cwirep out_p 0 20f
cwiren out_n 0 20f

.csparam supply={vdd}
.csparam freq_hz={freq}
.csparam mismatch_on={MC_MM_SWITCH}
