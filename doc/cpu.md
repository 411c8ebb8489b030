# arivec CI CPU time

## 1. Description

The sign-off of arivec simulates the whole macro on transistors in every bench, with the VGA
core on its extraction. A landing's CI may have two cores and 120 minutes, so the whole
`.ci/run` must stay within 150 CPU-minutes of user time, with room left for the Verilog-A model
and the OpenROAD flow of the next step. This page gives the simulator settings, simulated
windows and reused states that cut the benches' CPU time, the CPU time of each bench before and
after in runs of one simulation at a time, the figures before and after at every corner where
their rows run, and the CPU time expected in CI. Every figure here is from the extracted core.

## 2. Simulator settings

The settings below are each bench's own. The `[spice]` options of the configuration (gear
integration, reltol 1e-4) still apply to every operating point and to the other benches.

| bench | setting | effect |
|---|---|---|
| trim, sim, words, gain, trimsweep, core | `option noopiter` | each state's operating point goes straight to dynamic gmin stepping |
| trim, sim, words, gain, trimsweep, core | `option gminfactor=5` | gmin falls by at most 5x a step in place of 10x, and each step converges in fewer iterations |
| step, crossings, ripple, ip1db | `option reltol=1e-3` before `tran` | the maximum step sets the time points where trtol is 7 (section 10) |
| step, crossings, ripple, ip1db | maximum step 3 ps in place of 2 ps | a third fewer time points |
| step, crossings, ripple, ip1db | `.options klu` | the KLU sparse solver in place of SPARSE 1.3 |
| step, crossings, ripple | `set xtrtol=7` | ngspice keeps its trtol of 7, where the logic's XSPICE bridges would cut it to 1 (section 10) |
| step, crossings, ripple, ip1db | `option abstol=1e-9` before `tran` | a time point converges in two Newton iterations in place of three (section 10) |

The direct Newton solve of an AC state's operating point never converges, so every state used
to spend 100 iterations on it before gmin stepping. Two causes were found by removing blocks
from the deck. The trim loops' emitter nodes (eq and ei in the bias block) stall at 0 V while
their diode-connected HBTs are held back by junction limiting, and the HBTs with self-heating
(the emitter followers, the vcm diode, the trim diodes) read a NaN temperature in the first
iterations. Nodesets on about 35 nets made the direct solve converge in about 50 iterations
where the Q+ path is enabled, but not where Q- is, and cost as much CPU time as gmin stepping.
They were dropped in favour of noopiter, which gives the same figures to 1e-4.

Gmin stepping then takes most of an AC state's CPU time: eight trim states at tt (codes 0 to 56
at trim word 14, run opx) took 3063 iterations and 19.5 s with the default gminfactor of 10, and 2282
iterations and 13.9 s with 4, with S21 of every state within 1e-6 of the old value. Factors of
1.5, 2, 3, 30 and 100 took 2329, 2387, 2344, 2941 and 2920 iterations, and 1000 took 3728. A
factor of 5 took 1560. The count depends on the factor in no simple way, and at fast_cold 4 was
slower than 10 (section 4), so 5 was run against 4 on every AC bench at every corner and
sample where its rows run (runs gmin-4 and gmin-5): the 92 figures agree within 1e-4, and the
benches took 69.4 CPU-minutes against 87.9, a fifth less, with the largest saving in trimsweep
at tt and its samples (a third) and the least in trimsweep at the other corners (5 %).

The transient's maximum step is 3 ps. Gear integration of second order at a step h acts on every
capacitor and inductor as if the frequency were higher by about (2 pi f h)^2 / 3: 0.5 % at 2 ps,
1.2 % at 3 ps and 2 % at 4 ps at 10 GHz, with a damping under 0.05 deg. The shift is common to
every state of a run, and the transient rows read phase differences, amplitude ratios and
compression, so it cancels in them. The function, ripple and ip1db figures at 3 ps agree with
those at 2 ps within 0.04 deg, 0.09 dB and 0.06 dBm at every corner where the rows run
(section 6). At 4 ps the ripple bench read 0.7 dB higher at slow_hot and was hardly faster than
at 3 ps (24.9 against 26.6 CPU-minutes for both corners), so 3 ps is taken.

## 3. Simulated windows and states

The table below gives each bench's simulated time or solved states before and after.

| bench | before | after | change |
|---|---|---|---|
| crossings | 37.6 ns | 32.6 ns | code sequence 5 ns earlier |
| step | 92.6 ns | 87.6 ns | code sequence 5 ns earlier |
| ip1db | 54.05 ns | 36.05 ns | 18 power steps of 2 ns in place of 3 ns |
| ripple | 122.6 ns | 122.6 ns | none |
| trim, tt | 152 states (trim word 17) | 136 states | the procedure's states reused by both sweeps |
| trim, slow_hot and slow_cold | 144 states (trim word 14) | 64 states | the procedure's states reused, and one sweep for both |
| trim, fast_cold | 144 states (trim word 17) | 128 states | the procedure's states reused by both sweeps |
| trim, mismatch sample | 80 states | 72 states (64 on sample 3) | the procedure's states reused by the sweep after trim |

The function benches held code 0 on the VGAs from reset and captured it again at 7.5 ns, so
its slot was measured from 16.5 ns. The code lines now change 5 ns sooner, code 0 is captured
at 2.5 ns under reset and every slot is measured 5 ns earlier. On run base-crossings-tt the
phase of code 0 in the nanosecond ending at 12.5 ns is within 0.017 deg of its value at
17.5 ns, and within 0.07 deg at 7.5 ns, which was not taken.

The ip1db bench analyses the last nanosecond of each power step. With steps of 2 ns it is
0.9 ns after the ramp, where it was 1.9 ns. On the records of base-ip1db-tt and
base-ip1db-sh, analysing 1 ns earlier moved ip1db_dbm by 0.0014 and 0.0015 dB, and the
largest change between the halves of an analysed nanosecond was 0.0022 dB, against the post
script's 0.02 dB.

The ripple bench keeps its windows. Each code's window is one whole ripple period that ends at
the launch of the next code, so the settling can only shrink by whole clock periods. On the
records of base-ripple-tt and base-ripple-sh, a window starting 2.5 ns earlier reads sidebands
1 to 9 dB higher (code 32 at slow_hot: -67.8 dBc against -76.9 dBc), and one starting 5 ns
earlier is refused as a code step. At tt the code-0 window reads -69.5, -73.2 and -74.1 dBc
with 7.5, 10 and 12.5 ns from the operating point, so sideband_dbc still carries the codes'
settling tails.

The trim procedure measures eight states at 10 GHz at each word it tries. It now solves them
over the band's 31 frequencies (about 7 % more CPU time for those states), so the sweeps at the
0 dB word and at the chosen word solve 56 states each, and a word measured again is not
simulated again. Where the trim keeps the 0 dB word (slow_hot and slow_cold on the extracted
core), the sweep after trim serves as the untrimmed sweep, where the bench used to solve the
same 64 states twice. A state's operating point does not depend on the deck around it, because
gmin stepping starts every state from zero, so the figures are unchanged.

## 4. CPU time per bench

The table below gives the user time of each bench in CPU-minutes, measured with `time` around
`signoff sim signoff/arivec.toml BENCH --corner C -j 1` (`signoff/vga_core.toml` for core)
while other simulations shared the 8 cores. The trim runs took their two band sweeps one after
the other (a measurement copy with one worker thread), which leaves the user time unchanged.
The same bench varies by about 10 % in user time with the machine's load.

| bench | corners | before | after | runs |
|---|---|---|---|---|
| crossings | tt, slow_hot, slow_cold, fast_cold | 7.21, 6.83, 6.87, 7.08 | 5.89, 5.68, 5.30, 5.11 | base-crossings-C, after-crossings-C |
| step | tt | 15.85 | 13.99 | base-step-tt, after-step-tt |
| ip1db | tt, slow_hot | 9.36, 7.92 | 5.61, 5.83 | base-ip1db-C, after-ip1db-C |
| ripple | tt, slow_hot | 15.79, 15.27 | unchanged | base-ripple-C |
| trim | tt and its 8 samples | 37.01 | 27.58 | base-trim-tt, after-trim-tt |
| trim | slow_hot, slow_cold, fast_cold | 8.53, 5.25, 3.20 | 3.91, 1.50, 3.68 | base-trim-C, after2-trim-C (after-trim-fast_cold) |
| trimsweep | tt and its 8 samples | 25.71 | 23.24 | base-trimsweep-tt, after-trimsweep-tt |
| trimsweep | slow_hot, slow_cold, fast_cold | 4.05, 1.82, 1.37 | 3.37, 1.05, 1.72 | base-trimsweep-C, after-trimsweep-C |
| core (vga_core.toml) | 4 corners together | 9.41 | 8.98 | base-core-all, after-core-all |
| words | tt, slow_hot | 1.21, 2.17 | 1.11, 2.16 | base-words-C, after-words-C |
| gain | tt, slow_hot | 0.17, 0.19 | 0.14, 0.19 | base-gain-C, after-gain-C |
| bias | 4 corners together | 1.79 | unchanged | base-bias-all |
| ppf_load, decoder | 4 corners, tt | 0.04, 0.08 | unchanged | base-ppf_load-all, base-decoder-tt |

The shorter transients gained more than their simulated time alone (crossings 21 % against
13 %, step 12 % against 5 %), because the later runs shared the machine with fewer
simulations. Gminfactor 4 saved most at slow_cold and little at tt, and cost 20 to 30 % more a
state at fast_cold (trim and trimsweep there).

The table below gives the user time of the transients at 2 ps and at 3 ps (runs tmax-2 and
tmax-3), each bench's corners together. Both ran at once, 20 simulations on the 8 cores, so the
times are higher than those above; the ratio is what the step buys.

| bench | corners | 2 ps | 3 ps | saved |
|---|---|---|---|---|
| crossings | 4 corners | 24.6 | 19.0 | 23 % |
| ripple | tt, slow_hot | 34.6 | 26.6 | 23 % |
| ip1db | tt, slow_hot | 13.0 | 9.5 | 27 % |
| step | tt | 15.8 | 12.1 | 23 % |

## 5. The whole CI on the extracted core

Run ci-5 is `time .ci/run` with an empty HOME on a clean clone, on this session's 8-core
machine, with the VGA core drawn and every whole-circuit bench on its extraction. It was green
in 35.6 minutes of wall time and 217.3 CPU-minutes of user time (59 s of system time). Run
ci-6, the same on the next commit (documents and pending rows only), took 30.9 minutes and
198.5 CPU-minutes with fewer other simulations sharing the machine.

The earlier estimate of each bench's share of ci-5 came from the wall time of its run folders,
which up to eight simulations (and the trim's two sweeps) shared, and it put crossings at 58
and ip1db at 16 CPU-minutes. The runs of section 4 measure each bench alone instead. Every bench
and fault that CI runs adds up to 197.6 CPU-minutes in those runs (the planted circuit fault
runs words again at tt and slow_hot), against 217.3 for the whole ci-5 and 198.5 for ci-6. The
extracted core takes 1.15 to 1.4 times the schematic's CPU time in a transient (7.2 against
6.3 CPU-minutes for crossings at tt, and 105 s against 76 s for its first 8 ns, with the same
4036 time points, none rejected, and about 3 iterations a point). Its 80 tail-switch fingers
are each a PSP instance where the schematic has four, and PSP's own code took 43 % of a profile
of the ripple run, with much of the 16 % in the maths library. The 18.5 minutes of wall time
of a crossings run in ci-5 were therefore the sharing of the cores, not rejected time points.

## 6. Figures before and after

The table below gives each row's figures from the old and the new benches, at every corner and
mismatch sample where the row runs, with the largest difference. The runs are named in
section 8: base-BENCH-C before, after-BENCH-C (after2-trim-C at slow_hot and slow_cold) after.
Every figure agrees within 0.1 deg, 0.05 dB, 0.5 dBm and 1 dBc (0.05 % points for word
weights). The AC benches agree to the fourth decimal, as they solve the same states. The ripple
bench was not changed and has no second run.

| bench | corner | rows | before | after | largest difference |
|---|---|---|---|---|---|
| crossings | tt | function | 1.7204 | 1.6962 | 0.0242 |
| crossings | slow_hot | function | 0.951 | 0.923 | 0.0280 |
| crossings | slow_cold | function | 0.8679 | 0.8511 | 0.0168 |
| crossings | fast_cold | function | 1.8772 | 1.8655 | 0.0117 |
| step | tt | function_tt, power | 1.7949, 101.987 | 1.7776, 101.9772 | 0.0173 |
| ip1db | tt | ip1db | -2.3517 | -2.347 | 0.0047 |
| ip1db | slow_hot | ip1db | -0.4985 | -0.4964 | 0.0021 |
| trim | tt | rms_amp, rms_phase, rms_phase_untrimmed, s11, s21_mean | 0.089, 0.6472, 1.0436, -12.8868, -4.9462 | 0.089, 0.6472, 1.0436, -12.8868, -4.9462 | 0.0000 |
| trim | tt sample 1 | rms_amp_mc, rms_phase_mc | 0.2612, 1.1678 | 0.2612, 1.1678 | 0.0000 |
| trim | tt sample 2 | rms_amp_mc, rms_phase_mc | 0.1847, 1.0212 | 0.1847, 1.0212 | 0.0000 |
| trim | tt sample 3 | rms_amp_mc, rms_phase_mc | 0.185, 1.0472 | 0.185, 1.0472 | 0.0000 |
| trim | tt sample 4 | rms_amp_mc, rms_phase_mc | 0.1884, 1.2373 | 0.1884, 1.2373 | 0.0000 |
| trim | tt sample 5 | rms_amp_mc, rms_phase_mc | 0.3157, 1.6043 | 0.3157, 1.6043 | 0.0000 |
| trim | tt sample 6 | rms_amp_mc, rms_phase_mc | 0.1287, 0.9991 | 0.1287, 0.9991 | 0.0000 |
| trim | tt sample 7 | rms_amp_mc, rms_phase_mc | 0.162, 1.0187 | 0.162, 1.0187 | 0.0000 |
| trim | tt sample 8 | rms_amp_mc, rms_phase_mc | 0.1923, 1.3157 | 0.1923, 1.3157 | 0.0000 |
| trim | slow_hot | rms_amp, rms_phase, rms_phase_untrimmed, s11, s21_mean | 0.1367, 0.9809, 0.9809, -12.5494, -7.8259 | 0.1367, 0.9809, 0.9809, -12.5494, -7.8259 | 0.0000 |
| trim | slow_cold | rms_amp, rms_phase, rms_phase_untrimmed, s11, s21_mean | 0.1427, 1.0078, 1.0078, -12.6543, -5.6772 | 0.1427, 1.0078, 1.0078, -12.6543, -5.6772 | 0.0000 |
| trim | fast_cold | rms_amp, rms_phase, rms_phase_untrimmed, s11, s21_mean | 0.1412, 0.98, 1.0352, -13.0872, -1.6817 | 0.1412, 0.98, 1.0352, -13.0872, -1.6817 | 0.0000 |
| trimsweep | tt | trim_monotonic, trim_span_down, trim_span_up, trim_step | 1.0, 1.6938, 2.0031, 0.1307 | 1.0, 1.6938, 2.0031, 0.1307 | 0.0000 |
| trimsweep | tt sample 1 | trim_monotonic_mc, trim_span_down_mc, trim_span_up_mc, trim_step_mc | 1.0, 1.5249, 2.3263, 0.1408 | 1.0, 1.5249, 2.3263, 0.1408 | 0.0000 |
| trimsweep | tt sample 2 | trim_monotonic_mc, trim_span_down_mc, trim_span_up_mc, trim_step_mc | 1.0, 1.094, 2.5324, 0.1301 | 1.0, 1.094, 2.5324, 0.1301 | 0.0000 |
| trimsweep | tt sample 3 | trim_monotonic_mc, trim_span_down_mc, trim_span_up_mc, trim_step_mc | 1.0, 2.1913, 1.6449, 0.1395 | 1.0, 2.1913, 1.6449, 0.1395 | 0.0000 |
| trimsweep | tt sample 4 | trim_monotonic_mc, trim_span_down_mc, trim_span_up_mc, trim_step_mc | 1.0, 1.8107, 1.7285, 0.1269 | 1.0, 1.8107, 1.7285, 0.1269 | 0.0000 |
| trimsweep | tt sample 5 | trim_monotonic_mc, trim_span_down_mc, trim_span_up_mc, trim_step_mc | 1.0, 1.9726, 1.8273, 0.1359 | 1.0, 1.9726, 1.8273, 0.1359 | 0.0000 |
| trimsweep | tt sample 6 | trim_monotonic_mc, trim_span_down_mc, trim_span_up_mc, trim_step_mc | 1.0, 1.4893, 1.999, 0.1301 | 1.0, 1.4893, 1.999, 0.1301 | 0.0000 |
| trimsweep | tt sample 7 | trim_monotonic_mc, trim_span_down_mc, trim_span_up_mc, trim_step_mc | 1.0, 1.7389, 1.6633, 0.1202 | 1.0, 1.7389, 1.6633, 0.1202 | 0.0000 |
| trimsweep | tt sample 8 | trim_monotonic_mc, trim_span_down_mc, trim_span_up_mc, trim_step_mc | 1.0, 1.7099, 2.0198, 0.1344 | 1.0, 1.7099, 2.0198, 0.1344 | 0.0000 |
| trimsweep | slow_hot | trim_monotonic, trim_span_down, trim_span_up, trim_step | 1.0, 1.9958, 1.6392, 0.1293 | 1.0, 1.9958, 1.6392, 0.1293 | 0.0000 |
| trimsweep | slow_cold | trim_monotonic, trim_span_down, trim_span_up, trim_step | 1.0, 2.0516, 1.6762, 0.1389 | 1.0, 2.0516, 1.6762, 0.1389 | 0.0000 |
| trimsweep | fast_cold | trim_monotonic, trim_span_down, trim_span_up, trim_step | 1.0, 1.7126, 2.0273, 0.1321 | 1.0, 1.7126, 2.0273, 0.1321 | 0.0000 |
| core | tt | core_rms_phase | 0.9151 | 0.9151 | 0.0000 |
| core | slow_hot | core_rms_phase | 0.5755 | 0.5755 | 0.0000 |
| core | slow_cold | core_rms_phase | 0.5406 | 0.5406 | 0.0000 |
| core | fast_cold | core_rms_phase | 0.9787 | 0.9787 | 0.0000 |
| words | tt | word_monotonic, word_weight | 1.0, 1.4432 | 1.0, 1.4432 | 0.0000 |
| words | slow_hot | word_monotonic, word_weight | 1.0, 1.8413 | 1.0, 1.8413 | 0.0000 |
| gain | tt | vga_gain_budget | 3.0081 | 3.0081 | 0.0000 |
| gain | slow_hot | vga_gain_budget | 0.978 | 0.978 | 0.0000 |

The crossings bench at fast_cold printed the same 20 V_CE warnings before and after, now 5 ns
earlier in the run (about 18.2 ns in place of 23.2 ns). The keep-alive bleeds drawn afterwards
in the core removed them.

The table below compares the transients at a 3 ps maximum step with those at 2 ps, both on the
core with the peaked loads and the keep-alive bleeds (runs tmax-2 and tmax-3).

| bench | corner | figure | 2 ps | 3 ps | difference |
|---|---|---|---|---|---|
| crossings | tt | cross_err_deg, soa_warnings | 1.6616, 0 | 1.6571, 0 | 0.0045 |
| crossings | slow_hot | cross_err_deg, soa_warnings | 0.8994, 0 | 0.9195, 0 | 0.0201 |
| crossings | slow_cold | cross_err_deg, soa_warnings | 0.7225, 0 | 0.7467, 0 | 0.0242 |
| crossings | fast_cold | cross_err_deg, soa_warnings | 1.7786, 0 | 1.8155, 0 | 0.0369 |
| step | tt | step_err_deg, power_mw | 1.7421, 101.95 | 1.7375, 101.95 | 0.0046 |
| step | tt | settle_amp_ns, settle_phase_ns | 2.1734, 1.7391 | 2.1781, 1.7422 | 0.0047 |
| ripple | tt | sideband_dbc | -77.098 | -77.012 | 0.086 |
| ripple | slow_hot | sideband_dbc | -74.395 | -74.404 | 0.009 |
| ip1db | tt | ip1db_dbm | -2.3554 | -2.297 | 0.058 |
| ip1db | slow_hot | ip1db_dbm | -0.4785 | -0.4296 | 0.049 |

## 7. Settings tried and rejected

The settings below were tried on the extracted core and rejected.

| setting | run | result |
|---|---|---|
| trapezoidal integration with a 4 ps maximum step in the transients | crossings at tt, ngspice on the deck of base-crossings-tt | 2.5x fewer CPU-seconds a nanosecond, but 'timestep too small' at 32.5 ns on the current of the logic supply |
| device bypass in the transients | the first 8 ns of crossings at tt | the transient's operating point failed ('timestep too small' on an HBT of the I- VGA) |
| reltol 2e-3 in the transients | the first 8 ns of crossings at tt | 12445 iterations against 11990: no fewer |
| ripple windows starting 2.5 or 5 ns after the launch edge | records of base-ripple-tt and base-ripple-sh | sidebands 1 to 9 dB higher, or the window refused as a code step |
| gminfactor 100 or 1000 in the AC benches | eight trim states at tt | 2920 and 3728 iterations against 3063 |
| no gmin stepping (gminsteps=0) in the AC benches | eight trim states at tt | source stepping failed and ngspice fell back to a transient operating point, which the bench refuses |
| device bypass in the AC benches | trim on mismatch sample 1, schematic | gmin stepping failed |
| KLU in the AC benches | trim on mismatch samples 3 and 8, schematic | gmin stepping failed |
| KLU in the AC benches, again with gminfactor 5 | trim at slow_hot, run klu-trim-slow_hot | code 56 at trim word 14 failed dynamic and true gmin stepping, source stepping and the transient operating point (section 10) |
| gminfactor 3, 7 or 10 in the AC benches | sixteen states at tt, run opx2 | 4395, 5569 and 6429 iterations against 3864 |
| itl2 100 or 200 in the AC benches | sixteen states at tt, run opx2 | 3860 and 5460 iterations against 3864 |
| itl2 20 or 30 in the AC benches | the 64 codes at trim word 14, tt, run opx2 | 15881 and 11882 iterations against 10928 |
| reltol 3e-4 or 1e-3, abstol 1e-10 in the AC benches' operating points | sixteen states at tt, run opx2 | 3447, 3386 and 3848 iterations against 3864 |
| `option trtol`, vntol 1e-5 or reltol 3e-3 in the transients | the first 8 ns of crossings at tt, run tol8 | no iteration saved (ngspice overrides trtol where XSPICE devices are present) |
| KLU in the AC benches, each deck that fails under KLU solved again with SPARSE 1.3 | trim at tt with its 8 samples, trim at slow_hot, trimsweep at fast_cold and the model bench at slow_hot, run kluf | the same figures (trim at tt and its samples, trimsweep at fast_cold, to every printed digit), but trimsweep at fast_cold took 107.6 against 110.3 s, and at slow_hot KLU failed decks that were then solved twice: trim took 587 s and the model bench 582 s against about 235 and 267 s |

## 8. Runs

Every signoff run below is `signoff sim` with `-j 1` at the named corner, from a copy of the
named commit with the built core, its GDS and the logic image, on 2026-12-21. The trim runs used a
copy whose trim bench takes its two sweeps one after the other, which leaves the user time
unchanged. Runs at slow_hot, slow_cold and fast_cold of trim and trimsweep used `--samples 0`,
as CI runs the samples at tt only.

| run | commit | what |
|---|---|---|
| base-BENCH-C | 1cb9c3b | the benches before this change |
| after-BENCH-C | 186cacd | crossings, step and ip1db windows, trim reuse and gminfactor 4 |
| after2-trim-C | 405cd87 | as after, and one sweep when the trim keeps the 0 dB word (slow_hot, slow_cold) |
| stat-ext, stat-sch | 1cb9c3b | the first 8 ns of crossings at tt, extracted core and schematic, with `rusage all` |
| opx | 1cb9c3b | eight trim states at tt (codes 0 to 56, trim word 14) in one deck, ngspice alone, with each gminfactor |
| gmin-4, gmin-5 | efbf22b | trim and trimsweep at tt with the 8 samples and at the other three corners, the core bench at the four corners and words at tt and slow_hot, with gminfactor 4 and with 5, each in one `signoff sim` with -j 2 or -j 1, 20 simulations sharing the 8 cores |
| tmax-2, tmax-3 | 9107098 | crossings at the four corners, ripple and ip1db at tt and slow_hot, step at tt, at 2 ps and at 3 ps, each bench's corners in one `signoff sim` with -j 1 a corner, 20 simulations sharing the 8 cores; ripple also at 4 ps (tmax-4) |
| opx2 | c062f57 | sixteen states at tt (codes 0 to 60 in steps of 4 at trim word 14, 10 GHz) in one deck, ngspice alone, with each setting; also with KLU |
| tol8 | c062f57 | the first 8 ns of crossings and of ripple at tt, ngspice alone with `rusage all`, with each transient setting |
| base2-BENCH-C | c062f57 | the transients and the AC benches before the changes of section 10, from a copy of the commit whose trim bench takes its two sweeps one after the other |
| tol-BENCH-C | c36a3f9 | the transients with xtrtol 7 and abstol 1 nA |
| klu-BENCH-C | 45c3f5e | the AC benches with KLU, from a copy as for base2 |
| kluf | 5a22e60 and later | the AC benches with KLU and a SPARSE 1.3 retry of any deck that fails, `signoff sim` with -j 3 (trim at tt) or -j 1, four benches at once; baseline of trimsweep at fast_cold from the commit of tol-BENCH-C |

## 9. CPU time in CI

Run ci-7 is `time .ci/run` with an empty HOME on a clean clone of commit f39578a, which holds
the changes of sections 2 and 3, the 3 ps step, gminfactor 5, the peaked summing-node loads and
the core redrawn with its keep-alive bleeds, on this session's 8-core machine with nothing else
running. It was green in 19.8 minutes of wall time and 111.2 CPU-minutes of user time (35 s of
system time), within the 150 CPU-minutes that a two-core landing allows. Run ci-8, the same on
commit e6fa7e5 (documents, pending rows and the crossings record only), took 22.1 minutes and
129.9 CPU-minutes, also with nothing else running here. Run ci-9, on commit c4b6273 (the 10 GHz
lookup of the AC benches made one function, with the same figures), took 25.5 minutes and
143.9 CPU-minutes. The same work thus took 111 to 144 CPU-minutes in three runs on this machine,
so as little as 6 CPU-minutes may remain for the Verilog-A model and the OpenROAD flow, which
will need further cuts (the largest parts are in the table below).

CI does not print each bench's user time, so the table below estimates each bench's share from
the -j 1 runs of section 4, scaled by the ratios that runs tmax-2 and tmax-3 (the 3 ps step) and
gmin-4 and gmin-5 (gminfactor 5) measured. Those runs shared the machine with other
simulations, and the estimates add up to 126 CPU-minutes against the 111 measured.

| bench | runs in CI | ci-5 settings | estimate for ci-7 |
|---|---|---|---|
| trim | 4 corners, 8 samples | 54.0 | 29.3 |
| trimsweep | 4 corners, 8 samples | 33.0 | 21.1 |
| ripple | tt, slow_hot | 31.1 | 23.9 |
| crossings | 4 corners | 28.0 | 17.0 |
| step | tt | 15.9 | 10.7 |
| ip1db | tt, slow_hot | 17.3 | 8.3 |
| core (vga_core.toml) | 4 corners | 9.4 | 7.7 |
| words, with the planted fault's rerun | tt, slow_hot, twice | 6.8 | 5.6 |
| bias, gain, ppf_load, decoder | | 2.3 | 2.2 |
| benches | | 197.6 | 125.8 |
| whole `.ci/run`, measured | | 217.3 (ci-5), 198.5 (ci-6) | 111.2 (ci-7), 129.9 (ci-8), 143.9 (ci-9) |

The largest parts are now the trim and trimsweep benches at tt with their 8 samples and the
ripple bench. What is left to try: an operating point from the previous state's solution in
the AC benches, which ngspice's `ac` does not offer (every `ac` starts gmin stepping from zero),
and the 80 tail-switch fingers of the extraction merged into the schematic's four devices,
which the layout's flow would have to do.

## 10. Transient tolerances, and the AC operating point

The transient benches with the logic (step, crossings and ripple) now keep ngspice's trtol of
7, and every transient bench checks device currents to 1 nA in place of 1 pA. Together these
cut 15 to 30 % of a transient's CPU time, and every figure agrees with the old one within
0.03 deg, 0.06 dB and 0.02 ns. The AC benches are unchanged: no setting was found that cuts the
operating point of a state and holds at every corner.

The XSPICE bridges of the logic make ngspice lower trtol from 7 to 1 ("Reducing trtol to 1 for
xspice 'A' devices" in each log), and `option trtol` cannot set it back. The truncation error
then shortened about 28 % of the steps to near 2.65 ps, twice in each carrier period, and
rejected 246 time points in the first 8 ns of crossings at tt. The control variable xtrtol sets
the value that ngspice uses. With 7 (or 3, which gives the same run) every step is the 3 ps
maximum and no time point is rejected. The ip1db bench has no XSPICE devices and kept 7.

A time point then took three Newton iterations almost everywhere. reltol 3e-3 and vntol 1e-5
changed no count, but abstol did, so the third iteration comes from the current checks of
devices that carry almost no current. With abstol at 1 pA, 10 pA, 100 pA, 1 nA and 10 nA the
first 8 ns of crossings took 8066, 8046, 6698, 5745 and 5688 iterations for 2703 time points,
and 1 nA is taken. It moved the carrier at the output by 0.0008 dB and 0.005 deg in every
nanosecond alike, so the slot errors, which are phase differences, hardly move.

The table below gives the first 8 ns of each bench at tt, ngspice alone (run tol8). Time points
include the rejected ones.

| bench | settings | time points | rejected | iterations | user s |
|---|---|---|---|---|---|
| crossings | trtol 1, abstol 1 pA (before) | 3027 | 246 | 8940 | 83.5 |
| crossings | xtrtol 7 | 2703 | 0 | 8066 | 73.6 |
| crossings | xtrtol 7, abstol 1 nA (after) | 2703 | 0 | 5745 | 53.4 |
| ripple | trtol 1, abstol 1 pA (before) | 3039 | 256 | 6962 | 58.0 |
| ripple | xtrtol 7, abstol 1 nA (after) | 2703 | 0 | 5745 | 49.6 |

The table below gives each row's figure before and after at every corner where the row runs.
At tt both runs are this round's (base2 and tol); at the other corners the figure before is
that of run tmax-3 (section 6), whose tt figures the base2 runs repeat exactly. Every figure
agrees within 0.03 deg, 0.06 dB, 0.002 mW and 0.016 ns, against 0.05 deg and 0.1 dB taken
as the same for a transient.

| bench | corner | figures | before | after | largest difference |
|---|---|---|---|---|---|
| crossings | tt | cross_err_deg, soa_warnings | 1.6571, 0 | 1.6332, 0 | 0.0239 |
| crossings | slow_hot | cross_err_deg, soa_warnings | 0.9195, 0 | 0.9438, 0 | 0.0243 |
| crossings | slow_cold | cross_err_deg, soa_warnings | 0.7467, 0 | 0.7661, 0 | 0.0194 |
| crossings | fast_cold | cross_err_deg, soa_warnings | 1.8155, 0 | 1.7958, 0 | 0.0197 |
| step | tt | step_err_deg, power_mw | 1.7375, 101.9536 | 1.7141, 101.9551 | 0.0234 |
| step | tt | settle_amp_ns, settle_phase_ns | 2.1781, 1.7422 | 2.1625, 1.7391 | 0.0156 |
| ripple | tt | sideband_dbc | -77.0121 | -77.0666 | 0.0545 |
| ripple | slow_hot | sideband_dbc | -74.4044 | -74.4129 | 0.0085 |
| ip1db | tt | ip1db_dbm | -2.2970 | -2.2941 | 0.0029 |
| ip1db | slow_hot | ip1db_dbm | -0.4296 | -0.4258 | 0.0038 |

The ripple bench's windows of the codes that are not the worst moved more (code 48 at tt:
-81.61 against -81.26 dBc), as each carries the tail of its code's settling (section 3).

The table below gives the user time of each run in CPU-minutes, `signoff sim` with -j 1 and
three simulations of this round sharing the 8 cores with other work, the runs before and after
of a bench at tt started together.

| bench | corner | before | after | saved |
|---|---|---|---|---|
| ripple | tt | 14.91 | 12.66 | 15 % |
| ripple | slow_hot | 15.06 | 11.99 | 20 % |
| step | tt | 12.23 | 8.80 | 28 % |
| crossings | tt | 5.08 | 3.57 | 30 % |
| crossings | slow_hot, slow_cold, fast_cold | not run | 3.34, 3.47, 3.24 | |
| ip1db | tt | 4.99 | 4.64 | 7 % |
| ip1db | slow_hot | not run | 4.33 | |

Scaled to the estimates of section 9, the transients of a CI run save about 13 CPU-minutes
(ripple 4.2, crossings 5.0, step 3.0, ip1db 0.6), short of the 20 that the Verilog-A model and
the OpenROAD flow need. The whole CI has not been run with these settings.

The AC benches spend nearly all their time in the operating points. One trim deck of eight
states (codes 0 to 56 at trim word 14, tt, 31 frequencies) took 20.4 s: about 2 s to read and expand
the netlist, 18.0 s of operating points (2380 iterations, three quarters of it in device loads,
with PSP alone about 40 % of the CPU time) and 0.55 s of AC. Of the 64 codes at word 14, 48 take
128 iterations (15 gmin steps of about 8), 12 take about 245, and the four at 45 deg from an axis
(8, 24, 40 and 56, half of the trim procedure's eight states) take 467, where three gmin steps
fail after 50 iterations each.

ngspice gives no way to start a state from the solution of the one before. Every `ac` solves
its operating point from the start, as dynamic gmin stepping first sets every node to 0 V.
With the direct Newton solve left on, the same state solved twice in a row still failed its
100 direct iterations, because the HBTs restart from their junction initial values. A nodeset is
fixed when the deck is read, and a deck for each state would cost more in reading than the
state's operating point.

KLU was tried once more. On the sixteen states of run opx2 it took 16.0 s and 2432 iterations
against 30.9 s and 3864 with SPARSE 1.3, with S21 within 2e-7, and in the benches it gave the
same figures to the fourth decimal on tt and its 8 samples (trim 17.24 against 20.38
CPU-minutes, trimsweep 11.90 against 14.64). At slow_hot, though, the trim state of code 56 at
word 14 failed every fallback down to the transient operating point, and the core bench
printed 19 failed dynamic gmin steppings that true gmin stepping had to recover. The AC benches
therefore stay on SPARSE 1.3. The other settings tried are in section 7.

## 11. CPU time in CI with the model and the flow

Run ci-10 is `time .ci/run` with an empty HOME on a clean clone of commit 6847f8f, which adds
the Verilog-A model bench at the four corners, its planted fault, the reset test, the OpenROAD
flow and the planted logic fault to the work of ci-9, with the transient settings of section 10.
It was green in 26.2 minutes of wall time and 146.9 CPU-minutes of user time (1.2 minutes of
system time) on the 8-core machine, within the 150 CPU-minutes that a two-core landing allows.
The margin is 3 CPU-minutes, and the same work varied by up to 30 % between runs here
(section 9), so a later run may exceed the budget. Run ci-11, the same on commit 4c6958d (the
model bench's decks through the AC benches' run_deck, house style, documents), was green with
the same figures and verdicts in 24.1 minutes and 141.4 CPU-minutes.

CI does not print each bench's user time. The table below gives each bench's share as the sum
of the user times that single `signoff sim` runs of this session and the last measured, naming
the runs. They add up to about 139 CPU-minutes against the 146.9 measured, the rest being the
build, pytest and the sign-off tool itself.

| bench | runs in CI | CPU-minutes | runs measured |
|---|---|---|---|
| trim | 4 corners, 8 samples | 29.5 | base2-trim-tt, after2-trim-C |
| ripple | tt, slow_hot | 24.7 | tol-ripple-C |
| trimsweep | 4 corners, 8 samples | 20.9 | base2-trimsweep-tt, after-trimsweep-C, kluf baseline at fast_cold |
| crossings | 4 corners | 13.6 | tol-crossings-C |
| model, with its planted fault at tt | 4 corners, tt again | 13.5 | model-1 |
| core (vga_core.toml) | 4 corners | 9.0 | after-core-all |
| ip1db | tt, slow_hot | 9.0 | tol-ip1db-C |
| step | tt | 8.8 | tol-step-tt |
| words, with its planted fault | tt, slow_hot, twice | 6.5 | after-words-C |
| bias, gain, ppf_load, decoder, reset, logic fault | | 2.3 | base-bias-all, after-gain-C, base-ppf_load-all, base-decoder-tt |
| flow | once | 1.0 | flow-2 |
| benches | | 138.8 | |
| whole `.ci/run`, measured | | 146.9 (ci-10) | |

The model bench took 2.45, 4.45, 1.85 and 2.27 CPU-minutes at tt, slow_hot, slow_cold and
fast_cold (model-1), so slow_hot exceeds the plan's 3 minutes a corner. Its 64 transistor
states took 237 s there, 4 s a state, where the other corners take 1.4 to 1.8 s.

## 12. CPU time in CI with the drawn core made true and the PPF drawn

Run ci-14 is `time .ci/run` with an empty HOME on a clean clone of commit 3fc9104: the core with
its steering straps and base lines as resistor ladders, every HBT at selft=0, five input devices
a side, the trim at word 17 and the drawn PPF, with the three sign-off configurations. It took
28.9 minutes of wall time and 164.6 CPU-minutes of user time on the 8-core machine, over
the 150 CPU-minutes that a two-core landing allows. Runs ci-12 and ci-13 on the same circuits
took 164.6 and 171.9 CPU-minutes (doc/failures.md, item 47); in both, other simulations of this
session ran beside CI for part of the time.

The growth comes from the AC states' operating points. At slow_hot a state's gmin stepping took
770 iterations over 5,056 circuit equations, against about 575 on the earlier core; the ladders
add about 600 nodes, the split input devices 32 HBTs and the drawn PPF its extracted nets. Two
changes cut it: the tail switches' 80 extracted fingers merged into 4 devices (layout/fingers.py,
eight trim states at tt in 9.7 s against 15.0 s, S21 within 4e-9), and the typical die's trim
word equal to the reset word, so the trim bench at tt and on samples whose word is 17 runs one
band sweep in place of two. The ripple bench's 15 ns of settling (doc/failures.md, item 46) adds
about an eighth to that bench.

signoff prints no time per bench. The table below gives each bench's share as the sum of its
ngspice runs' spans in run ci-14, read by scripts/cpu_shares.py from the run folders (the time
from a run's deck to its log). Each run is one single-threaded process, so a span is close to
its CPU time on a machine that is not oversubscribed; faults and the build are not in it.

| configuration | bench | runs in CI | minutes of runs |
|---|---|---|---|
| arivec | trim | 4 corners, 8 samples | 45.2 |
| arivec | ripple | tt, slow_hot | 28.2 |
| arivec | trimsweep | 4 corners, 8 samples | 26.3 |
| arivec | model | 4 corners | 15.5 |
| arivec | crossings | 4 corners | 13.1 |
| arivec | ip1db | tt, slow_hot | 10.2 |
| arivec | step | tt | 9.5 |
| arivec | words | tt, slow_hot | 4.6 |
| arivec | bias, gain, ppf_load | | 2.9 |
| vga_core | core | 4 corners | 8.4 |
| ppf | ppf | 4 corners | under 0.1 |
| arivec | the planted faults' reruns (words twice, model at tt) | | 4.9 |
| all runs | | | 168.9 |
| whole `.ci/run`, user time measured | | | 164.6 (ci-14) |

The spans add up to a little more than the user time that `time` measured, because a run's span
also holds the time it waited for a core. The AC benches (trim, trimsweep, model, words, core)
take about 100 of the 165 CPU-minutes and the transients (ripple, crossings, ip1db, step) about
61. To come back under 150 the operating point of an AC state must get cheaper: gmin stepping at
4x a step took fewer iterations on eight trim states but 23 % more on a 64-state sweep (run
ci-13, 171.9 CPU-minutes), and was taken back.

## 13. CPU time in CI with the mean trim step row

Run ci-15 is `time .ci/run` with an empty HOME on a clean clone of commit afd41e4: ci-14's
circuits, with the rows trim_step_mean and trim_step_mean_mc added to the trimsweep bench that
already ran. It took 11.5 minutes of wall time and 62.0 CPU-minutes of user time on the 8-core
machine, with nothing else running on it. Every figure of the README's results table came out
the same to its printed digits. Each ngspice run took about 2.7 times less than in ci-14, on every bench alike, so the
difference lies in the machine and its load, not in the circuits. What ran beside ci-14 is not
recorded, and no two-core machine was measured.

The table below gives each bench's share in run ci-15, read by scripts/cpu_shares.py as in
section 12.

| configuration | bench | runs in CI | minutes of runs |
|---|---|---|---|
| arivec | trim | 4 corners, 8 samples | 14.4 |
| arivec | ripple | tt, slow_hot | 10.5 |
| arivec | trimsweep | 4 corners, 8 samples | 8.9 |
| arivec | model | 4 corners | 6.7 |
| arivec | crossings | 4 corners | 6.1 |
| arivec | step | tt | 3.9 |
| arivec | ip1db | tt, slow_hot | 3.3 |
| arivec | words | tt, slow_hot | 1.5 |
| arivec | bias, gain, ppf_load | | 1.2 |
| vga_core | core | 4 corners | 4.1 |
| ppf | ppf | 4 corners | under 0.1 |
| arivec | the planted faults' reruns (words twice, model at tt) | | 2.2 |
| all runs | | | 62.9 |
| whole `.ci/run`, user time measured | | | 62.0 (ci-15) |
