# arivec

arivec is a 6-bit vector-sum phase shifter hard macro for the beamforming front end of an X-band
(8 to 11 GHz) phased-array radio on IHP SG13G2, with production I/Q gain trim. A balun and a
second-order RC polyphase filter (PPF) make I and Q; four emitter-degenerated npn13G2 VGAs
(I+, I-, Q+, Q-) weight them with 5-bit current-steering words and sum them on resistive loads;
emitter followers drive the next stage. The logic takes a 6-bit phase code on a 200 MHz clock
and decodes it into the quadrant signs and two steering words.

The technique that sets it apart is in the VGA core: **constant-load current steering with a
ratio trim**. Each VGA's transconductor runs at a fixed current; the word only moves its RF
current between the output and a dump to vdd, with every out/dump pair driven as complements
between the same two rails, so the word divides the current by emitter area alone (w/31) and
neither the PPF's load nor the VGA's phase moves with the word. The die's I/Q gain imbalance is
measured at eight states and cancelled by trim cells on the steering nodes whose share of the
current follows a 5-bit DAC through a translinear offset: the word sets the Q cells and its
complement the I cells, so the Q/I ratio moves in near-equal 0.13 dB steps: a pure current ratio.

```
 50 ohm   balun 1:1.4     2-stage RC PPF       four VGAs (degenerated pair + 5-bit steering)     combiner     EF
 source --[ Q = 10 ]--+--[ rppd/cap_cmim ]--I--[VGA I+]--+  I+/I- share one 10 mA tail,            RL to vdd
 (bench)   (bench)    |  Q leads I 90 deg  I--[VGA I-]--+  Q+/Q- likewise (make-before-break)
                      |                    Q--[VGA Q+]--+--- outp/outn (summing node) --------------[EF]--> 100 ohm diff
                vcm (centre tap)           Q--[VGA Q-]--+                                                 (bench)
 code[5:0] trim[4:0] clk rst_n --> [logic, 1.2 V] --> [17 level shifters] --> [20 base drivers, bias tree, 2.5 V]
```

## Results

Every figure below is from the **schematic** (transistors, with estimated wire loads; nothing is
drawn yet) and names the run that made it. Runs are `signoff sim signoff/arivec.toml BENCH
--corner CORNER` unless a full `signoff run` is named; the limits are the specification's.

Run **full-1** is the first whole `signoff run signoff/arivec.toml` (2026-12-20, every bench at
every corner; docs/review.md says what it held); run **ci-1** is `.ci/run` on a clean clone of
the next commit, which gave the same figures and the mismatch sample that full-1 lost. Corners: tt (27 C, 2.5 V and 1.2 V); slow_hot
and slow_cold (slow MOS, worst-case R, C and HBT, 85 C and -40 C, 2.375 V and 1.08 V); fast_cold
(fast MOS, best case, -40 C, 2.625 V and 1.32 V). Mismatch: eight fixed seeds at tt.

| row | limit | tt | slow_hot | slow_cold | fast_cold | mismatch, tt | run |
|---|---|---|---|---|---|---|---|
| RMS phase error after trim, 64 states, 8 to 11 GHz | at most 4.0 deg | 0.62 | 1.11 | 0.98 | 1.12 | 0.95 to 1.31 | full-1; mismatch ci-1, trim |
| RMS amplitude error after trim | at most 1.0 dB | 0.077 | 0.155 | 0.137 | 0.163 | 0.12 to 0.20 | full-1; mismatch ci-1, trim |
| Mean S21 at 10 GHz, balun included | at least -8 dB | -4.73 | -7.49 | -5.29 | -1.67 | -5.07 to -4.33 | full-1; mismatch ci-1, trim |
| IP1dB at 10 GHz, state 0 | at least -10 dBm | -2.96 | -1.10 | | | | full-1, ip1db |
| Carrier sideband, 20 mVpp 50 MHz on 1.2 V | at most -40 dBc | -60.5 | -61.0 | | | | full-1, ripple |
| Power | at most 110 mW | 98.0 | | | | | full-1, step |
| Function: 16 codes through the logic (step) | at most 5.6 deg | 1.72 | | | | | full-1, step |
| Function: path-switching crossings | at most 5.6 deg | 1.57 | 1.17 | 1.11 | 1.71 | | full-1, crossings |
| Headroom, least V_CE of the cascode stack | at least 0.5 V | 0.86 | 0.74 | 0.61 | 0.94 | | full-1, bias |
| Decoder bench failures | 0 | 0 | | | | | full-1, decoder |
| Model against transistors | within 1.0 deg | not built yet | | | | | |
| Stretch: untrimmed RMS phase error | at most 5.6 deg | 0.94 | 1.08 | 0.98 | 0.93 | not run | full-1, trim |
| Stretch: S11, 8 to 11 GHz (schematic; the row asks for the extracted core) | at most -10 dB | -12.9 | -12.6 | -12.7 | -13.1 | | full-1, trim |

The trim (the production procedure at 10 GHz): at tt it measures +0.26 dB of I/Q imbalance at
the 0 dB word 14, chooses word 16 and leaves +0.03 dB, with a residual quadrature error of
0.02 deg (full-1). Across the corners and samples (full-1, ci-1) it chose words 10 to 18. The trim's range
and steps (trimsweep bench, every corner): at least +1.53 / -1.74 dB about the word where Q
equals I, steps 0.10 to 0.13 dB, monotonic; the per-corner table is in docs/review.md.

The trim bench does not sweep the untrimmed states on the mismatch samples, where no row reads
them (ci-1 gave 1.03 to 1.74 deg there); `make trim DIE=mcN` still prints the figure for one die.

In full-1, mismatch sample 1 gave no trim figures: an ngspice run of the bench read a
half-written start-up file (docs/failures.md, item 14; fixed before ci-1). The project's own
rows (design review tests, docs/review.md) are all met but for the stretch row of the plan's
VGA gain budget (+3.37 dB at tt, +1.47 dB at slow_hot, against +3.6 dB), which gates nothing;
the row ppf_residue, added after full-1, is met in ci-1 (0.38 dB worst, at slow_hot, limit
0.5 dB).

The unmet rows and everything not yet built are listed in `signoff/pending`, which `make check`
prints. The design review's findings and the tests that show each fix are in `docs/review.md`;
the failures met, with their attempts, in `docs/failures.md`.

## Commands

    make sim CORNER=tt     AC over all 64 states at one corner: prints the RMS phase and amplitude
                           error from 8 to 11 GHz (and mean S21, S11), at the trim word's 0 dB code
    make check             builds everything from source, runs pytest, runs `signoff run` on each
                           configuration in signoff/, then prints signoff/pending

Also: `make trim DIE=mc3` (the production trim on fixed-seed mismatch die 3 at the typical
corner), `make logic` (the decoder bench), `make test` (pytest), `make layout` (draws the VGA
core with `layout/vga_core.py`, runs `signoff run signoff/vga_core.toml`, which holds DRC, LVS,
extraction and the core bench, then prints the extracted capacitance of the PPF outputs and the
summing nodes). `make model` is not built yet and says so. `make build` draws the core's GDS
too, so `make check` finds it. The layout script runs under KLayout's Python, `PYTHON_EXE`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`); it is
not part of this repository. `signoff/arivec.toml` names the blocks and benches and includes the
specification's locked limits (`signoff/arivec.limits.toml`, an unchanged copy). The last line of
`signoff run` is the verdict: **only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that all
that failed is listed in `signoff/pending`; it is not a sign-off.

## Layout of the repository

| folder | what |
|---|---|
| circuits/ | one block a file: vga_core (the block to be drawn), ppf, bias, combiner, level_shifter, base_driver, and the top arivec |
| rtl/ | the logic (arivec_ctrl.sv), its generated table, the d_cosim wrapper |
| tb/ | the decoder bench and its reference model |
| benches/ | plain ngspice decks (step, crossings, ripple, ip1db, bias, ppf_load), bench parts (balun, next stage, logic, code sequences) and dev checks |
| arivec/ | Python: measurement definitions (measure.py), the trim procedure (trimproc.py), the AC benches (acbench.py), review benches, post scripts, the steering table |
| scripts/ | generators (steering table, code sequences) and the logic build |
| tests/ | pytest; tests/cases/ holds inputs the project writes itself (with their generator) |
| layout/ | the VGA core's layout script (klayout.db on the kit's PCells) and the net capacitance report |
| signoff/ | sign-off configurations (arivec, vga_core), the locked limits copies, the pending list |
| docs/ | review table, failures |
| doc/ | the layout picture |

Documents cited: the specification and the architecture plan of this project; "A 5-13 GHz 6-Bit
Vector-Sum Phase Shifter with +3.5 dBm IP1dB in 0.25-um SiGe BiCMOS" (Cetindogan et al.) for the
balun-and-PPF vector-sum topology; "A single chip C-band linear MMIC vector modulator on GaAs
developed for an air-borne active phased-array synthetic aperture radar" (Tieman et al.) for the
later per-state correction table.
