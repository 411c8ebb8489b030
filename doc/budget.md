# arivec mismatch budget of the I/Q imbalance

## 1. Method

The die's I/Q gain imbalance sets the trim word that the production trim chooses, and with it
the trim span that is left either side of that word. This budget splits the imbalance among the
device groups of the macro. Each fixed-seed mismatch sample at tt is trimmed six times: once with
each device group mismatched alone and once with all groups. Every trim is the production
procedure (the eight states 0, 8, ..., 56 at 10 GHz, the fit and the word), and the eight states
are measured again at the chosen word as the procedure's own check.

The kit's mismatch sections give every device an instance parameter mm_ok (default 1), and
mm_ok=0 turns its mismatch off. A group run simulates a copy of the netlists with mm_ok=0 added
to every kit device outside the group. The netlist is the whole macro with the VGA core from its
extraction (the selft=0 copy that the sign-off benches simulate) and the other blocks as
schematics.

ngspice draws no random number for a device with mm_ok=0. On a deck of three npn13G2 at one
seed, turning off the first device gave the second device the draw that the first had had, and
so on down the deck. A group's devices therefore get other draws in their own run than in the
all-groups run of the same seed. Each group's standard deviation is still an estimate from 32
independent draws, but the group variances add to the all-groups variance only within the
statistical error, not seed by seed. With 32 samples, a standard deviation carries a relative
error of about 13 % (1 sigma).

`make budget` runs the nominal die and then the samples (SAMPLES, 32 by default) on two cores,
and prints the tables below from the run's records. It is not part of CI.

## 2. Device groups

Every kit device with mismatch is placed in exactly one group, by its block and its nodes. A
device that no rule places stops the run, as does an instance that already sets mm_ok.

| group | devices |
|---|---|
| input | the eight Nx 5 input HBTs of the core (bases on ip, in, qp, qn) and their eight rsil degeneration resistors |
| steer | the 96 out and dump HBTs of the core (bases on bon_* and boff_*) |
| trim | the 32 trim-cell HBTs of the core (bases on btrim_*), the four translinear diodes of the bias tree (32 HBTs and 32 rppd), the four trim DACs (60 MOS), and the trim section's reference, output mirrors, fixed sinks and decoupling capacitors (12 MOS, 2 cap_cmim) |
| bias | the core's 80 tail-switch fingers and four keep-alive bleeds, the rest of the bias tree (13 MOS, 4 rppd, 3 cap_cmim, the vcm diode), the 20 base drivers (40 MOS, 20 cap_cmim), the 17 level shifters (170 MOS), and the combiner (its two rppd loads, two follower HBTs and six MOS sinks) |
| ppf | the PPF's 10 rppd and 12 cap_cmim |

The combiner is placed with the bias group because no group of its own was asked for. Its
loads and followers are shared by the I and Q paths, so its mismatch cannot set an I/Q
imbalance.

## 3. Results

The figures below are from run budget-1: `make budget` in a fresh clone of commit 0dbaa37, the
nominal die and 32 samples (seeds 1 to 32) at tt, with the extracted core and the other blocks as
schematics. The nominal die takes word 17 at an imbalance of +0.314 dB and a quadrature error of
+0.022 deg, and its eight states after trim show an RMS phase error of 0.499 deg and an RMS
amplitude error of 0.029 dB.

Each group's spread over the 32 samples is given in the following table. The share is the
group's variance over the variance of the all-groups run. The imbalance is measured at the 0 dB
word (14) and the quadrature error at the chosen word. The RMS errors are those of the eight
trim states at 10 GHz, measured again at the chosen word.

| group | sigma imbalance (dB) | share | sigma quadrature (deg) | share | word mean | word sigma | word range | RMS phase after trim, mean / max (deg) | RMS amplitude after trim, mean / max (dB) |
|---|---|---|---|---|---|---|---|---|---|
| input | 0.129 | 60 % | 0.726 | 226 % | 16.47 | 1.22 | 14 to 19 | 0.857 / 1.430 | 0.144 / 0.243 |
| steer | 0.093 | 31 % | 0.078 | 3 % | 16.56 | 0.91 | 15 to 18 | 0.705 / 1.087 | 0.081 / 0.140 |
| trim | 0.092 | 30 % | 0.036 | 1 % | 16.81 | 0.93 | 15 to 19 | 0.513 / 0.554 | 0.037 / 0.053 |
| bias | 0.040 | 6 % | 0.072 | 2 % | 16.72 | 0.52 | 16 to 18 | 0.512 / 0.565 | 0.032 / 0.035 |
| ppf | 0.011 | 0 % | 0.106 | 5 % | 17.00 | 0.00 | 17 | 0.491 / 0.573 | 0.030 / 0.034 |
| all groups | 0.168 | 100 % | 0.483 | 100 % | 16.91 | 1.47 | 14 to 21 | 0.903 / 1.675 | 0.168 / 0.331 |

The sums of the five group variances are compared with the all-groups variance in the
following table.

| figure | sum of the groups | all groups | ratio |
|---|---|---|---|
| imbalance variance (dB^2) | 0.0357 | 0.0281 | 1.27 |
| quadrature variance (deg^2) | 0.551 | 0.233 | 2.36 |

The imbalance variances add within their statistical error (each variance carries about 25 %
at 32 samples). The quadrature variances do not. The input group alone spreads the quadrature
error by 0.73 deg, against 0.48 deg with every group mismatched, and a robust estimate (the
median absolute deviation) gives the same 0.75 and 0.51 deg. An F test puts the chance of so
large a ratio at about 1.3 %. The first six draws of seeds 1 to 32 had unit spread and no
correlation beyond the statistical error, so the seeds themselves are not the cause, and no
other cause was found. The all-groups sample with the largest imbalance (seed 9, +0.83 dB)
takes word 21.

## 4. Dominant group and the cut

The input group has the largest share of the imbalance, 0.129 dB against 0.168 dB for the whole
die, and nearly all of the quadrature spread. It does not dominate alone: the out and dump
devices (0.093 dB) and the trim group (0.092 dB) together carry as much variance. The bias
group and the PPF hardly move the imbalance.

The input devices' own emitter resistance was estimated to give about 0.25 dB (design review,
W4): with a 10 % area error per instance, the internal re of an Nx 5 device (5.7 ohm) moves by
0.57 ohm against 14.1 ohm a side (5.7 ohm internal, 3.2 ohm of rsil and 5.2 ohm of r_e at 5 mA).
The measured spread is about half of that estimate.

Two cuts at the input group were estimated, and the first was also simulated. Five separate
Nx 1 instances a side average every area-scaled part of the device over five draws, so the
group's sigma falls by the square root of 5. A larger external degeneration only dilutes the
internal re, by (re + R_E + r_e) against (re + 2 R_E + r_e) for twice the rsil, and costs VGA
gain. The estimates are given in the following table. The all-groups figure replaces the input
group's variance in the measured all-groups variance (lower value) or in the sum of the group
variances (upper value).

| cut | input group sigma (dB) | input group quadrature sigma (deg) | all-groups sigma (dB) | cost |
|---|---|---|---|---|
| none (run budget-1) | 0.129 | 0.73 | 0.168 | |
| five Nx 1 input instances a side, estimate | 0.058 | 0.32 | 0.12 to 0.15 | 40 input devices in place of 8 |
| five Nx 1 input instances a side, run budget-split | 0.043 | 0.29 | 0.132 | |
| twice the rsil (6.4 ohm), estimate | 0.105 | | 0.15 to 0.17 | 1.8 dB of VGA gain |

Run budget-split is a diagnostic, not a design: a copy of the extracted core in which each Nx 5
input HBT is five Nx 1 instances on the same nodes, so that its parasitics are those of the
drawn Nx 5 device. The copy was made by a short script outside the project's files, and the
budget bench ran on it for the nominal die and for the input and all-groups trims of seeds 1 to
32 (44 CPU-minutes). The deck holds 32 more HBTs, so its draws are not those of budget-1. Its
nominal die gives the same word and imbalance as budget-1 (17 and +0.314 dB). The input group's
sigma fell threefold, more than the square root of 5, and the all-groups sigma fell from 0.168
to 0.132 dB, with words 15 to 20 (sigma 1.22) against 14 to 21. After trim, the eight states'
RMS phase error came to 0.785 deg on average (at most 1.397) and the RMS amplitude error to
0.108 dB (at most 0.234). In this run the input group's quadrature spread (0.29 deg) stays below
the all-groups spread (0.31 deg).

The trim word moves by about 0.13 dB a word, so the present spread is 1.3 words (1 sigma) and
the chosen words of the samples spread by 1.47 words with the rounding. In CI the span below the
zero word ran out on the samples whose zero word was 19 or 20 (run ci-7), two to three words
above the nominal 17. Centring the nominal zero word on the 0 dB code (design review, W3) moves
that limit to five or six words, about four sigma of the present spread. Splitting the input
devices as well brings the spread to about 1 word (0.132 dB in run budget-split).

The steer and trim groups both act through the trim cells' share of each steering node, which is
set by the trim cells' area against the out devices' area and by each translinear pair's area
ratio. Cuts there (more instances for the Nx 8 out devices and the trim cells) were not
estimated.

## 5. Cost

Run budget-1 took 70.9 minutes of wall time on two cores of a machine shared with other work,
and 129.2 CPU-minutes of user time, of which ngspice took 128.6. A trim took 2.4 measurements of
eight states on average, about 2.1 s a state. The nominal die is one trim and a sample six, so
the CPU time grows by about 4 minutes a sample.

## 6. The core as built

The budget above was measured on the core before its steering strips were strapped, before
every HBT ran at selft=0 and before the PPF was drawn (design review, W1, W2 and P1). The cut it
supports was made: each side's input device is now five separate Nx 1 devices. `make budget` was
not run again on the core as built, because one run takes about 130 CPU-minutes. What the
finished core shows on the eight CI samples is the trimsweep bench's zero word and span, given in
the datasheet (section 4) and in doc/failures.md (items 40 to 42). Two points follow from those
runs and from the budget together.

- The samples' zero words spread by 0.9 to 2.0 words (sigma over eight samples, runs
  ifix-trimsweep-mc and noppf-tsmc) about the typical die's. The netlists of the two runs differ
  by four devices, so each seed draws another die, and an eight-sample sigma carries about
  25 % of its own.
- With the PPF drawn, the slow corners' zero word lies four words below the typical die's
  (13 against 17), a shift of the PPF's balance at 10 GHz with the RC corner that the trim
  must also cover. The centring of design review W3 therefore keeps the law's equal cells at
  word 14.5 and the reset word at the typical die's 17 (doc/failures.md, item 40).
