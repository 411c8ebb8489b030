# Design review table

The project's own table of the design review findings (the design review of the architecture
plan, R1 to R10) and of the second review's cases, each with the test or run that shows it, the
result and the run that made it. Every figure here is from the **schematic** (transistors with
estimated wire loads; nothing is drawn yet).

Runs named below:

- **full-1**: the first whole `signoff run signoff/arivec.toml` in the working tree, 2026-12-20,
  after the complementary trim (commit "Trim: complementary I/Q trim cells ..." plus the
  uncommitted .spiceinit fix of docs/failures.md, item 14, which came after this run started).
  Every bench at every corner, 8 cores, up to about 15 simulations at once.
- **tt-dev**: `signoff sim signoff/arivec.toml BENCH --corner tt` of one bench, named beside
  the figure, in the same working tree.
- **ppf-dev**: `signoff sim signoff/arivec.toml ppf_load --corner tt,slow_hot,slow_cold,fast_cold`
  (the bench with its row ppf_residue, added after full-1).
- **ci-1**: `.ci/run` (with HOME set to an empty folder) on a clean clone of the commit after
  full-1 (the .spiceinit fix and the ppf_residue row): the same figures as full-1 wherever both
  ran, all eight mismatch samples, and ppf_load at every corner. 32.8 min in all. Its one
  failure, two goals on figures that no row uses, was mended after it (the goals removed).
- **ci-2**: `.ci/run` likewise on commit d188768 (the goals removed): the same figures, but
  ngspice crashed once in the headroom bench at slow_cold (docs/failures.md, item 16), so CI
  failed; the deck was mended after it.
- **ci-3**: `.ci/run` likewise on commit 45a2def (the mended headroom deck): green, SIGNOFF OPEN
  with every built row met and only the unbuilt items of signoff/pending open; the same figures
  as ci-1; 35.1 min in all.
- **pytest**: `python3 -m pytest -q tests` (172 tests, all passed, 2026-12-20; again in ci-1).

## Design review findings (R1 to R10)

| id | what must show it | test | result | run | status |
|---|---|---|---|---|---|
| R1 | every single bit and all 32 words of one path at tt, worst weight error against w/31 under 2 % | `words` bench (arivec/reviewbench.py words): I+ alone at words 0..31, 10 GHz; row word_weight | word error 1.18 %, single-bit error 1.17 %, word 0 leak -72.9 dB, phase spread over the words 0.55 deg | full-1, tt | met |
| R2 | the same at slow_hot: under 2 % and the 32 words monotonic | `words` bench; rows word_weight, word_monotonic | word error 1.45 %, single-bit 1.41 %, monotonic | full-1, slow_hot | met |
| R3 | decoder bench over all 64 codes naming 15, 16, 17, 47, 48, 49; code 16 at +90 deg on transistors | `decoder` bench (benches/decoder.sh: Icarus, tb/decoder_tb.sv against tb/ref_model.sv, 64 codes x 5 trim words and the step sequence, latency 2 clocks); code16_phase_deg printed by the `trim` and `sim` benches | failures = 0; codes 15, 16, 17, 47, 48, 49 at 84.47, 90.00, 95.53, 264.47, 270.00, 275.53 deg (word vectors); code 16 on transistors +90.02 deg against code 0 at 10 GHz, trimmed (+89.97 to +90.02 deg at the four corners) | full-1 | met |
| R4 | port-to-base, VGA and EF gains at 10 GHz at tt and slow_hot beside the budget; s21_mean at every corner | `gain` bench (code 0, 10 GHz, probes on the bases and the summing node); row s21_mean | tt: port to bases -3.50 dB (budget -2.5), VGA +3.37 dB (+3.6), EF -1.69 dB (-1.3), S21 code 0 -4.82 dB (-3.2); slow_hot: -3.89, +1.47, -1.95, -7.38 dB. s21_mean -4.73 (tt), -7.49 (slow_hot), -5.29 (slow_cold), -1.67 dB (fast_cold), limit -8 | full-1 | s21_mean met at every corner; the plan's VGA budget missed at slow_hot (stretch row vga_gain_budget, listed in the README) |
| R5 | trim sweep, all 32 words at tt, slow_cold, slow_hot, fast_cold: span, largest and smallest step, Q phase change | `trimsweep` bench: code 0 and code 16 at each trim word 0..31, 10 GHz; rows trim_span_up, trim_span_down, trim_monotonic, trim_step (every corner) | see the second review, case 1, below | full-1 | met at the four corners |
| R6 | the PPF loaded by the VGA inputs at tt and both RC corners: imbalance and quadrature error at 8, 10, 11 GHz | `ppf_load` bench (benches/ppf_load.spice), every corner; row ppf_residue (the imbalance across the band about its 10 GHz value, at most 0.5 dB, the architecture's budget) | see the table below; residue 0.38 dB worst (slow_hot) | ppf-dev, ci-1 | met |
| R7 | sideband measurement on a synthetic -40 dBc sideband, and on a record with a code step inside, which must be refused | pytest: tests/test_measure.py test_sideband_reads_minus_40_dbc, test_sideband_refuses_a_code_step_inside_a_window; tests/test_post.py test_ripple_at_the_limit_reads_minus_40, test_ripple_refuses_a_code_step_inside_a_window, test_ripple_refuses_codes_launched_early | passed; the ripple deck holds each quadrant code 30 ns (10 ns settling, one whole 20 ns ripple period a window) | pytest | met |
| R8 | function_tt (step) and function (crossings, every corner) with the specification's codes | `step` and `crossings` benches (logic in d_cosim, level shifters and base drivers on transistors) | step_err 1.72 deg at tt (limit 5.6); cross_err 1.57 (tt), 1.17 (slow_hot), 1.11 (slow_cold), 1.71 deg (fast_cold) | full-1 | met |
| R9 | crossings at fast_cold with SOA warnings on: count 0 | `crossings` bench, `.option warn=1`, the post script counts "has exceeded ..._max=" lines | 0 at fast_cold (and 0 at tt, slow_hot, slow_cold) | full-1, fast_cold | met (run here, not left for the corners work) |
| R10 | pytest with an out-of-range vector set that must fail, and one with swapped I/Q signs | tests/test_trimproc.py test_out_of_range_imbalance_is_a_failed_die, test_weak_trim_on_the_die_runs_out_of_range_after_moves, test_swapped_q_sign_is_reported_and_refused, test_swapped_i_sign_is_refused; tests/test_measure.py swapped-sign cases | passed | pytest | met |

R6, the PPF loaded by the VGA inputs (run ppf-dev; ci-1 gave the same):

| corner | R and C models | imbalance 8 / 10 / 11 GHz (dB) | quadrature error 8 / 10 / 11 GHz (deg) | port to bases, 10 GHz (dB) |
|---|---|---|---|---|
| tt | typical | +0.29 / +0.27 / +0.13 | +0.003 / -0.002 / -0.005 | -8.96 |
| slow_hot | worst case | +0.31 / -0.07 / -0.35 | +0.033 / +0.026 / +0.022 | -9.39 |
| slow_cold | worst case | +0.31 / -0.05 / -0.33 | -0.000 / -0.006 / -0.009 | -9.08 |
| fast_cold | best case | -0.06 / +0.30 / +0.33 | +0.003 / -0.002 / -0.005 | -8.41 |

(Run ppf-dev: `signoff sim signoff/arivec.toml ppf_load --corner tt,slow_hot,slow_cold,fast_cold`,
1.8 s for the four corners. Port to bases is over the source's open-circuit voltage.) The worst
imbalance, 0.35 dB, is well inside the trim's range; the quadrature error stays under 0.04 deg.

## Second review cases

| case | what | test | result | run | status |
|---|---|---|---|---|---|
| 1 | No bench checked the trim DAC's range or steps | `trimsweep` at every corner; rows trim_span_up and trim_span_down (at least 1.5 dB either side of the measured zero word, where the Q gain equals the I gain), trim_step (at most 0.15 dB), trim_monotonic | see below | full-1, ci-1 | fixed: the first runs missed span down (1.14 dB) and the largest step (0.157 dB) at tt; after three recorded attempts (docs/failures.md, item 6) all four rows are met at the four corners |

Trim sweep (R5, case 1), full-1 (ci-1 gave the same):

| corner | zero word | span up (dB) | span down (dB) | largest step (dB) | smallest step (dB) | monotonic | Q/I phase change (deg) |
|---|---|---|---|---|---|---|---|
| tt | 16 | 1.91 | 1.83 | 0.129 | 0.106 | yes | 0.45 |
| slow_hot | 13 | 1.53 | 2.13 | 0.126 | 0.101 | yes | 0.63 |
| slow_cold | 13 | 1.57 | 2.17 | 0.130 | 0.104 | yes | 0.64 |
| fast_cold | 17 | 2.06 | 1.74 | 0.132 | 0.108 | yes | 0.30 |

The margin on span up at the slow corners is small (0.03 to 0.07 dB): the zero word moves from
16 (tt) to 13 there, because the PPF's own imbalance at 10 GHz changes sign with the RC corner.

## Bench run times at tt against the plan's CI time budget

Measured from the file times of each bench's run folder (the deck written to the last output),
in full-1 (up to about 15 simulations sharing the 8 cores) and in ci-1 (CI itself, on a clean
clone); one bench alone runs faster (tt-dev, where one was taken).

| bench | plan's budget (architecture, CI time) | full-1, tt | ci-1, tt | alone (tt-dev) | within budget |
|---|---|---|---|---|---|
| trim (procedure, then AC over 64 states, before and after) | under 2 min a run | 7.7 min | 5.9 min (samples 5.2 to 6.3) | not taken alone | no |
| step (92.6 ns transient, logic in d_cosim) | under 10 min | 27.2 min | 22.0 min | about 22 min, from a 10 ns piece alone (144 s for 6314 time points) | no |
| crossings (37.6 ns transient) | under 4 min a corner | 11.3 min | 9.6 min (7.8 to 11.6 at the other corners) | | no |
| ripple (122.6 ns transient) | under 12 min a corner | 33.8 min | 26.6 min (slow_hot 23.1) | | no |
| ip1db (78 ns transient, no logic) | under 6 min a corner | 17.9 min | 14.3 min | | no |
| model | under 3 min a corner | not built yet | | | |
| the review's benches (no plan budget): trimsweep, words, gain, bias, ppf_load, decoder | | 2.6, 1.7, 0.1, 0.5, not run, 0.1 min | 2.3, 1.3, 0.1, 0.2, under 0.1, 0.1 min | trimsweep 3.1 min | |

The whole of full-1 took 41.5 min of wall time (263 min of CPU), ci-1 32.8 min (218 min of CPU
for the `signoff run`), against the plan's aim of 30 minutes on 8 cores: missed. The cause
(about 23 ms a time point for the whole macro on transistors at the 2 ps step that the 10 GHz
waveform needs) and what is left to try are in docs/failures.md, item 15. The benches'
time-outs in signoff/arivec.toml are 30 minutes, and 60 for step and ripple.
