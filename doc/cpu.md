# arivec CI CPU time

## 1. Description

The sign-off of arivec simulates the whole macro on transistors in every bench, and the CI's
`signoff run` spent 262 CPU-minutes (user time) in run ci-1. A landing's CI may have two cores
and 120 minutes, so the whole `.ci/run` must stay within 150 CPU-minutes, drawn VGA core and
model included. This page gives the simulator settings that cut the benches' CPU time, the CPU
time of each bench before and after, and the figures before and after at every corner where
their rows run. Every figure here is from the schematic.

## 2. Simulator settings

The settings below are each bench's own; the `[spice]` options of the configuration (gear
integration, reltol 1e-4) still apply to every operating point and to the other benches.

| bench | setting | effect |
|---|---|---|
| trim, sim, words, gain, trimsweep | `option noopiter` | each state's operating point goes straight to dynamic gmin stepping |
| trim | no untrimmed sweep on a mismatch sample | 64 of about 80 states fewer on each of the 8 samples |
| step, crossings, ripple, ip1db | `option reltol=1e-3` before `tran` | the 2 ps maximum step sets the time points, and none is rejected |
| step, crossings, ripple, ip1db | `.options klu` | the KLU sparse solver in place of SPARSE 1.3 |
| ip1db | 18 power steps in place of 26 | -26 to -12 dBm and +4, +5 dBm dropped |

The direct Newton solve of an AC state's operating point never converges, so every state used
to spend 100 iterations on it before dynamic gmin stepping found the solution in about 135. Two
causes were found by removing blocks from the deck. The trim loops' emitter nodes (eq and ei in
the bias block) stall at 0 V while their diode-connected HBTs are held back by junction
limiting, and the HBTs with self-heating (the emitter followers, the vcm diode, the trim
diodes) read a NaN temperature in the first iterations. Nodesets on about 35 nets made the
direct solve converge in about 50 iterations where the Q+ path is enabled, but not where Q- is,
and cost as much CPU time as gmin stepping, because the early iterations evaluate every device
in full. They were dropped in favour of noopiter, which gives the same figures to 1e-4.

Two faster settings were tried and rejected because they made gmin stepping fail on mismatch
samples (the operating point then came from ngspice's transient fallback, which the bench now
refuses): device bypass (sample 1) and KLU in the AC benches (samples 3 and 8). The maximum
transient step stays at 2 ps: at 4 ps, gear integration would misstate each capacitor's
admittance at 10 GHz by 2 % and 0.2 deg.

## 3. CPU time per bench

The table below gives the user time of each bench, in CPU-minutes for one run at one corner,
measured with `time` around `signoff sim` while other simulations shared the 8 cores.

| bench | runs in CI | before | after | runs |
|---|---|---|---|---|
| trim, tt and its 8 samples together | tt, 8 samples | 53 (ci-1, wall time) | 18.9 | base-tt, cpu-tt |
| words and gain together | tt, slow_hot | | 3.1 | cpu-corners |
| trimsweep, 4 corners together | 4 corners | 9.2 (ci-1, wall time) | 7.2 | cpu-corners |
| step | tt | 21.8 | 12.2 | base-tt, cpu-tt |
| crossings | 4 corners | 8.9 (tt) | 5.9 (tt), 5.0 (each other corner) | base-tt, cpu-tt, cpu-corners |
| ripple | tt, slow_hot | 25.4 (tt) | 12.5 (tt), 11.2 (slow_hot) | base-tt, cpu-tt, cpu-corners |
| ip1db | tt, slow_hot | 12.7 (tt) | 6.1 (tt), 6.5 (slow_hot) | base-tt, cpu-tt, cpu-corners |

The benches' whole CPU time in CI is estimated below from these runs, in CPU-minutes, taking
the trim at the three other corners at the tt run's share (about 3 each) and the benches not
changed here (bias, ppf_load, decoder, about 2 in all) from run ci-1.

| part | before | after |
|---|---|---|
| trim, 4 corners and 8 samples | 71 | 28 |
| step | 22 | 12 |
| crossings, 4 corners | 37 | 21 |
| ripple, 2 corners | 48 | 24 |
| ip1db, 2 corners | 27 | 13 |
| trimsweep, words, gain | 12 | 10 |
| bias, ppf_load, decoder | 2 | 2 |
| total | 219 | 110 |

The rest of `.ci/run` (installation, build, pytest and the sign-off tool's own work) is not
changed here. The benches are still over the 100 CPU-minutes that leave room for the drawn VGA
core, its configuration and the faults.

## 4. Figures before and after

The figures below are each row's figure from the old and the new benches.

| figure | corner | before | run | after | run |
|---|---|---|---|---|---|
| ip1db_dbm | tt | -2.9587 | base-tt | -2.9586 | cpu-tt |
| ip1db_dbm | slow_hot | -1.10 | full-1 | -1.1056 | cpu-corners |
| sideband_dbc | tt | -60.4767 | base-tt | -60.4749 | cpu-tt |
| sideband_dbc | slow_hot | -61.0 | full-1 | -60.8504 | cpu-corners |
| step_err_deg | tt | 1.7220 | base-tt | 1.6901 | cpu-tt |
| power_mw | tt | 97.9916 | base-tt | 97.9918 | cpu-tt |
| cross_err_deg | tt | 1.5674 | base-tt | 1.5355 | cpu-tt |
| cross_err_deg | slow_hot | 1.17 | full-1 | 1.2204 | cpu-corners |
| cross_err_deg | slow_cold | 1.11 | full-1 | 1.1646 | cpu-corners |
| cross_err_deg | fast_cold | 1.71 | full-1 | 1.6761 | cpu-corners |
| rms_phase_deg | tt | 0.62 | full-1 | 0.6209 | cpu-tt |
| rms_amp_db | tt | 0.077 | full-1 | 0.0768 | cpu-tt |
| s21_mean_db | tt | -4.73 | full-1 | -4.7325 | cpu-tt |
| rms_phase_untrimmed_deg | tt | 0.94 | full-1 | 0.9424 | cpu-tt |
| s11_max_db | tt | -12.9 | full-1 | -12.8907 | cpu-tt |
| rms_phase_deg, rms_amp_db, s21_mean_db | slow_hot | 1.11, 0.155, -7.49 | full-1 | 1.1134, 0.1547, -7.4920 | cpu-corners |
| rms_phase_deg, rms_amp_db, s21_mean_db | slow_cold | 0.98, 0.137, -5.29 | full-1 | 0.9816, 0.1367, -5.2912 | cpu-corners |
| rms_phase_deg, rms_amp_db, s21_mean_db | fast_cold | 1.12, 0.163, -1.67 | full-1 | 1.1209, 0.1626, -1.6706 | cpu-corners |
| rms_phase_untrimmed_deg, s11_max_db | slow_hot | 1.08, -12.6 | full-1 | 1.0794, -12.5544 | cpu-corners |
| rms_phase_untrimmed_deg, s11_max_db | slow_cold | 0.98, -12.7 | full-1 | 0.9816, -12.6590 | cpu-corners |
| rms_phase_untrimmed_deg, s11_max_db | fast_cold | 0.93, -13.1 | full-1 | 0.9311, -13.0870 | cpu-corners |
| rms_phase_deg, mismatch samples 1 to 7 | tt | 0.863 to 1.281 | base-tt | the same to 1e-4 | cpu-tt |
| word_err_pct | tt | 1.1841 | tt-dev | 1.1841 | cpu-corners |
| word_err_pct | slow_hot | 1.45 | full-1 | 1.4479 | cpu-corners |
| vga_gain_db | tt | 3.3736 | tt-dev | 3.3736 | cpu-corners |
| vga_gain_db | slow_hot | 1.47 | full-1 | 1.4654 | cpu-corners |
| trim_span_up_db, down, step max, step min | tt | 1.91, 1.83, 0.129, 0.106 | full-1 | 1.9071, 1.8261, 0.1285, 0.1056 | cpu-corners |
| trim_span_up_db, down, step max, step min | slow_hot | 1.53, 2.13, 0.126, 0.101 | full-1 | 1.5351, 2.1267, 0.1257, 0.1009 | cpu-corners |
| trim_span_up_db, down, step max, step min | slow_cold | 1.57, 2.17, 0.130, 0.104 | full-1 | 1.5661, 2.1741, 0.1302, 0.1038 | cpu-corners |
| trim_span_up_db, down, step max, step min | fast_cold | 2.06, 1.74, 0.132, 0.108 | full-1 | 2.0596, 1.7403, 0.1324, 0.1084 | cpu-corners |

On mismatch samples 1 to 7 the trim words (17, 19, 16, 20, 19, 15, 17), rms_phase_deg,
rms_amp_db and s21_mean_db of runs base-tt and cpu-tt agree to the fourth decimal. They differ
from run ci-1 (0.95 to 1.31 deg) because commit 396c938 drew the trim cell as four instances,
each with its own mismatch.

## 5. Runs

- **base-tt**: `signoff sim signoff/arivec.toml BENCH --corner tt -j 1` on commit 396c938 (the
  benches before this change), 2026-12-21; for trim, its 8 mismatch samples too.
- **cpu-tt**: the same command on branch cpu with the changes.
- **cpu-corners**: `signoff sim signoff/arivec.toml BENCH --corner C -j 1` on branch cpu at the
  other corners where each bench's rows run.
- **tt-dev**: `signoff sim signoff/arivec.toml BENCH --corner tt` on commit 396c938 before
  any change, 2026-12-21.
- **full-1**: the first whole `signoff run`, 2026-12-20 (the project's design review table).

## 5. The whole CI on the extracted core

Run ci-5 is `time .ci/run` with an empty HOME on a clean clone, on this session's 8-core
machine, with the VGA core drawn and every whole-circuit bench on its extraction. It was green
in 35.6 minutes of wall time and 217.3 CPU-minutes of user time (59 s of system time), against
the 150 CPU-minutes that a two-core landing allows. Run ci-6, the same on the next commit
(documents and pending rows only), took 30.9 minutes and 198.5 CPU-minutes with fewer other
simulations sharing the machine. The limit is missed and listed in signoff/pending.

The share of each bench below is estimated from the wall time of its run folders (the first to
the last file written) in ci-5, scaled by 217.3 / 301.1 so that the shares add up to the user
time, because up to 8 simulations ran at once and no bench's user time is printed alone. The
build, pytest, DRC, LVS and extraction are inside these figures' margin.

| bench | runs | wall time of its runs (min) | share of user time (CPU-min) |
|---|---|---|---|
| crossings | 4 corners | 80.9 | 58 |
| trim | 4 corners, 8 samples | 67.7 | 49 |
| ripple | tt, slow_hot | 51.6 | 37 |
| trimsweep | 4 corners, 8 samples | 32.1 | 23 |
| step | tt | 27.3 | 20 |
| ip1db | tt, slow_hot | 22.0 | 16 |
| core (vga_core.toml) | 4 corners | 12.0 | 9 |
| words, bias, gain, ppf_load, decoder | | 7.4 | 5 |
| total | | 301.1 | 217 |

The transients took about 60 % of the CPU time. On the extracted core a crossings run took
about 18.5 minutes of wall time against 5 to 6 CPU-minutes alone on the schematic (section 3);
how much of that is the extraction's extra nodes and how much is sharing the cores was not
measured. What is left to try: the transients' time points with the extracted core's coupling
capacitances merged to ground where they join two AC-quiet nets, shorter ripple settling
windows, and reusing the trim procedure's states in the band sweeps.
