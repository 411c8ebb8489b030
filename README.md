# arivec

arivec is a 6-bit vector-sum phase shifter hard macro for the beamforming front end of an X-band
(8 to 11 GHz) phased-array radio on IHP SG13G2, with production I/Q gain trim. A balun and a
second-order RC polyphase filter (PPF) make I and Q. Four emitter-degenerated npn13G2 VGAs
(I+, I-, Q+, Q-) weight them with 5-bit current-steering words and sum them on shunt-peaked
loads, and emitter followers drive the next stage. The logic takes a 6-bit phase code on a
200 MHz clock and decodes it into the quadrant signs and two steering words.

The technique that sets it apart is in the VGA core: **constant-load current steering with a
ratio trim**. Each VGA's transconductor runs at a fixed current, and the word only moves its RF
current between the output and a dump to vdd. Every out and dump base pair is driven as
complements between the same two rails, so the word divides the current by emitter area alone
(w/31), and neither the PPF's load nor the VGA's phase moves with the word. The die's I/Q gain
imbalance is measured at eight states and cancelled by trim cells on the steering nodes, whose
share of the current follows a 5-bit DAC through a translinear offset. The word sets the Q cells
and its complement the I cells, so the Q/I ratio moves in near-equal steps of about 0.12 dB.

```
 50 ohm   balun 1:1.4     2-stage RC PPF       four VGAs (degenerated pair + 5-bit steering)     combiner     EF
 source --[ Q = 10 ]--+--[ rppd/cap_cmim ]--I--[VGA I+]--+  I+/I- share one 10 mA tail,            RL + L to vdd
 (bench)   (bench)    |  Q leads I 90 deg  I--[VGA I-]--+  Q+/Q- likewise (make-before-break)
                      |                    Q--[VGA Q+]--+--- outp/outn (summing node) --------------[EF]--> 100 ohm diff
                vcm (centre tap)           Q--[VGA Q-]--+                                                 (bench)
 code[5:0] trim[4:0] clk rst_n --> [logic, 1.2 V] --> [17 level shifters] --> [20 base drivers, bias tree, 2.5 V]
```

The datasheet is doc/datasheet.md.

## 1. Results

The table below follows the datasheet (doc/datasheet.md, section 4). Every figure is from run
ci-14, `.ci/run` with an empty HOME on a clean clone (doc/design_review.rst, section 3): SIGNOFF
OPEN for arivec with only the items of signoff/pending open, and SIGNOFF PASS for vga_core and
ppf. The transistor figures simulate the whole macro with the VGA core and the PPF extracted from
their layouts, the core's steering straps and base lines added as resistor ladders, and the
other blocks (bias, combiner, level shifters, base drivers) as schematics. Corners: tt (27 C,
2.5 V and 1.2 V); slow_hot and slow_cold (slow MOS, worst-case R, C and HBT, 85 C and -40 C,
2.375 V and 1.08 V); fast_cold (fast MOS, best case, -40 C, 2.625 V and 1.32 V). Mismatch:
eight fixed seeds at tt.

| row | limit | tt | slow_hot | slow_cold | fast_cold | mismatch, tt | source |
|---|---|---|---|---|---|---|---|
| RMS phase error after trim, 8 to 11 GHz | at most 4.0 deg | 1.33 | 1.53 | 1.49 | 1.50 | 1.23 to 1.48 | extracted core and PPF |
| RMS amplitude error after trim | at most 1.0 dB | 0.119 | 0.170 | 0.155 | 0.139 | 0.10 to 0.16 | extracted core and PPF |
| mean S21 at 10 GHz, balun included | at least -8 dB | -4.78 | -7.89 | -5.80 | -1.24 | | extracted core and PPF |
| IP1dB at 10 GHz, state 0 | at least -10 dBm | -1.13 | +0.60 | | | | extracted core and PPF |
| sideband from 20 mVpp, 50 MHz on vdd_logic | at most -40 dBc | -69.8 | -65.8 | | | | extracted core and PPF |
| power | at most 110 mW | 102.0 | | | | | extracted core and PPF |
| phase error of 16 clocked codes | at most 5.6 deg | 1.82 | | | | | extracted core and PPF |
| phase error of the crossing codes | at most 5.6 deg | 1.96 | 2.95 | 3.06 | 2.02 | | extracted core and PPF |
| headroom, least V_CE of a conducting stack | at least 0.5 V | 0.866 | 0.742 | 0.608 | 0.957 | | extracted core and PPF |
| model against transistors, 10 GHz | within 1.0 deg | 0.107 | 0.019 | 0.011 | 0.148 | | model and extracted core and PPF |
| word weight error (project row) | at most 2 % | 0.86 | 1.09 | | | | extracted core and PPF |
| trim span above the zero word | at least 1.5 dB | 1.92 | 1.55 | 1.72 | 2.06 | 1.66 to 2.18 | extracted core and PPF |
| trim span below the zero word | at least 1.5 dB | 1.83 | 2.15 | 2.11 | 1.72 | 1.43 to 2.22, one misses | extracted core and PPF |
| largest trim step | at most 0.15 dB | 0.129 | 0.129 | 0.139 | 0.130 | 0.126 to 0.139 | extracted core and PPF |
| mean trim step, word 0 to 31 (ci-15) | at most 0.1 dB | 0.121 | 0.119 | 0.123 | 0.122 | 0.117 to 0.125, every sample misses | extracted core and PPF |
| decoder testbench failures | 0 | 0 | | | | | RTL |
| outputs unknown after reset | 0 | 0 | | | | | RTL |
| routing and antenna violations | 0 | 0 | | | | | routed logic |
| worst setup and hold slack, slow and fast cells | at least 0 ns | 1.54, 0.12 | | | | | routed logic |
| stretch: untrimmed RMS phase error | at most 5.6 deg | 1.33 | 1.99 | 1.97 | 1.50 | not run | extracted core and PPF |
| stretch: S11, 8 to 11 GHz | at most -10 dB | -15.1 | -14.8 | -15.0 | -14.7 | | extracted core and PPF |
| core alone, RMS phase error at 10 GHz (vga_core.toml) | at most 4.0 deg | 1.27 | 1.47 | 1.52 | 1.44 | | extracted core |
| PPF alone, RMS phase error over 8 to 11 GHz (ppf.toml) | at most 4.0 deg | 0.55 | 1.02 | 0.98 | 0.92 | | extracted PPF |
| VGA core area, as signoff reports it | | 67,158 um^2 | | | | | layout |
| PPF area, as signoff reports it | | 23,785 um^2 | | | | | layout |

The untrimmed figure at tt equals the trimmed one because the typical die's trim word is the
reset word, 17. The mean S21 at slow_hot keeps 0.11 dB to its limit: the drawn PPF, the straps,
the stacked base lines and the split input devices cost about 1.8 dB of gain at tt against run
ci-10. ci-14 took 28.9 minutes of wall time and 164.6 CPU-minutes of user time on 8 cores, over
the 150 CPU-minutes that a two-core landing allows (doc/cpu.md, section 12, and doc/failures.md,
item 47). Run ci-15, on the same circuits with the mean trim step row added, took 11.5 minutes
and 62.0 CPU-minutes on an 8-core machine with nothing else running, with every run about 2.7
times shorter (doc/cpu.md, section 13). Five items stand in signoff/pending, which `make check`
prints: the trim span below the zero word on one mismatch sample (six recorded attempts,
doc/failures.md), the mean trim step at the corners and on the samples, which misses the
specified 0.1 dB (four recorded attempts, doc/failures.md, item 50), the planted PPF fault that
the model row no longer catches, and the 'tool:' row for the strip resistance that signoff's
extraction does not give. The design review's findings and the tests that show each fix are in
doc/design_review.rst, and the failures met, with their attempts, in doc/failures.md.

## 2. Commands

    make sim CORNER=tt     AC over all 64 states at one corner: prints the RMS phase and amplitude
                           error from 8 to 11 GHz (and mean S21, S11), at the trim word's 0 dB code
    make trim DIE=mc3      the production trim on fixed-seed mismatch die 3 at the typical corner
    make layout            draws the VGA core and the PPF (layout/vga_core.py, layout/ppf.py),
                           runs `signoff run` on signoff/vga_core.toml and signoff/ppf.toml (DRC,
                           LVS, extraction, each block's bench), prints the core's extracted
                           capacitances and the simulated drop along its steering straps at the
                           full word, and prints the PPF's four output capacitances, which must
                           agree within 2 fF
    make model CORNER=tt   the Verilog-A model against the transistors at one corner: prints the
                           64 states of both side by side, then writes the model's Touchstone
                           record over 8 to 11 GHz at every trim word
    make logic             the decoder testbench and the reset test in Icarus, then the OpenROAD flow
    make check             builds everything from source, runs pytest, runs `signoff run` on each
                           configuration in signoff/, then prints signoff/pending

Also: `make test` (pytest), `make plots` (the datasheet's curves at tt), `make crossings`
(each block's shortest bench at the corner crossings, outside CI, doc/crossings.md) and `make
budget` (the mismatch budget of the die's I/Q imbalance, 32 seeds at tt, outside CI,
doc/budget.md). `make build` draws the core's and the PPF's GDS, writes the core's extracted
netlist, compiles the Verilog-A model and builds the logic's Icarus image. The layout script runs under KLayout's Python, `PYTHON_EXE`.
`.ci/run` installs the Python packages of requirements.txt and runs `make check`.

The whole-circuit benches simulate the extracted core and the extracted PPF. The core's netlist
is signoff's extraction of its layout with three steps added by `make build`:

1. selft=0 on every HBT, with the input devices' static rise at tt as dtemp (layout/selft0.py).
   Every HBT of every deck runs at selft=0, because ngspice's VBIC model lends a self-heating
   device's temperature rise to the selft=0 devices loaded after it (tests/test_selft.py).
2. The tail switches' parallel fingers merged into one device each (layout/fingers.py).
3. The steering straps and the base lines as resistor ladders from the drawn geometry
   (layout/strips.py). signoff's extraction gives no resistance on those nets, which a 'tool:'
   row in signoff/pending records.

The PPF is simulated from signoff's own extraction of its layout.

## 3. Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). It is
not part of this repository. `signoff/arivec.toml` names the blocks and benches and includes the
specification's locked limits (`signoff/arivec.limits.toml`, an unchanged copy).
`signoff/vga_core.toml` and `signoff/ppf.toml` judge the two drawn blocks alone (DRC, LVS,
extraction and one row each, against their own locked limits). The last line of
`signoff run` is the verdict: **only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that all
that failed is listed in `signoff/pending`, and it is not a sign-off.

## 4. Model and record

model/arivec.va is a Verilog-A model of the whole macro, built by OpenVAF in `make build`. Its
parameters come from block benches at the same corner, and the `model` bench compares it with the
transistors at every corner (datasheet, section 8). `make model` writes the model's record, the
64 states over 8 to 11 GHz at each of the 32 trim words, as Touchstone 2.0 files through
scikit-rf. scikit-rf is used only there, and matplotlib only by `make plots`.

## 5. Repository

The folders hold the following.

| folder | what |
|---|---|
| circuits/ | one block a file: vga_core (drawn), ppf (drawn), bias, combiner, level_shifter, base_driver, and the top arivec |
| layout/ | the layout scripts of the VGA core and the PPF (klayout.db on the kit's PCells), the net capacitance report, the extraction's post steps (selft=0, finger merge, strap and base-line ladders) |
| rtl/ | the logic (arivec_ctrl.sv), its generated table, the d_cosim wrapper |
| tb/ | the decoder and reset testbenches, the reference model |
| flow/ | the OpenROAD flow of the logic: settings, constraints, the run script and its timing script |
| benches/ | plain ngspice decks, bench parts (balun, next stage, logic, code sequences), dev checks and the corner-crossing configuration |
| model/ | the Verilog-A model of the macro |
| arivec/ | Python: measurement definitions, the trim procedure, the AC, core, review and model benches, post scripts, the steering table |
| scripts/ | generators (steering table, code sequences), the logic build, the datasheet's plots |
| tests/ | pytest; tests/cases/ holds inputs the project writes itself (with their generator), tests/faults/ the planted faults |
| signoff/ | sign-off configurations (arivec, vga_core, ppf), the locked limits copies, the pending list |
| doc/ | the datasheet and its plots, the design review table, failures, CPU time, corner crossings, the mismatch budget |

Documents cited: the specification and the architecture plan of this project; "A 5-13 GHz 6-Bit
Vector-Sum Phase Shifter with +3.5 dBm IP1dB in 0.25-um SiGe BiCMOS" (Cetindogan et al.) for the
balun-and-PPF vector-sum topology; "A single chip C-band linear MMIC vector modulator on GaAs
developed for an air-borne active phased-array synthetic aperture radar" (Tieman et al.) for the
later per-state correction table.
