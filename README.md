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
and its complement the I cells, so the Q/I ratio moves in near-equal 0.13 dB steps.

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
ci-10, `.ci/run` with an empty HOME on a clean clone (doc/design_review.rst, section 3), which
was green: SIGNOFF OPEN for arivec with only the items of signoff/pending open, SIGNOFF PASS for
vga_core, and all four planted faults caught. The transistor figures simulate the whole macro
with the VGA core extracted from its layout and the other blocks as schematics. Corners: tt
(27 C, 2.5 V and 1.2 V); slow_hot and slow_cold (slow MOS, worst-case R, C and HBT, 85 C and
-40 C, 2.375 V and 1.08 V); fast_cold (fast MOS, best case, -40 C, 2.625 V and 1.32 V).
Mismatch: eight fixed seeds at tt.

| row | limit | tt | slow_hot | slow_cold | fast_cold | mismatch, tt | source |
|---|---|---|---|---|---|---|---|
| RMS phase error after trim, 8 to 11 GHz | at most 4.0 deg | 0.75 | 1.02 | 1.05 | 1.00 | 1.04 to 1.38 | extracted core |
| RMS amplitude error after trim | at most 1.0 dB | 0.088 | 0.135 | 0.142 | 0.142 | 0.13 to 0.28 | extracted core |
| mean S21 at 10 GHz, balun included | at least -8 dB | -2.98 | -6.12 | -4.02 | +0.56 | | extracted core |
| IP1dB at 10 GHz, state 0 | at least -10 dBm | -2.29 | -0.43 | | | | extracted core |
| sideband from 20 mVpp, 50 MHz on vdd_logic | at most -40 dBc | -77.1 | -74.4 | | | | extracted core |
| power | at most 110 mW | 102.0 | | | | | extracted core |
| phase error of 16 clocked codes | at most 5.6 deg | 1.71 | | | | | extracted core |
| phase error of the crossing codes | at most 5.6 deg | 1.63 | 0.94 | 0.77 | 1.80 | | extracted core |
| headroom, least V_CE of a conducting stack | at least 0.5 V | 0.887 | 0.762 | 0.628 | 0.938 | | extracted core |
| model against transistors, 10 GHz | within 1.0 deg | 0.012 | 0.044 | 0.027 | 0.000 | | model and extracted core |
| trim span below the zero word | at least 1.5 dB | 1.70 | 2.01 | 2.07 | 1.72 | 1.36 to 2.13, two miss | extracted core |
| decoder testbench failures | 0 | 0 | | | | | RTL |
| outputs unknown after reset | 0 | 0 | | | | | RTL |
| routing and antenna violations | 0 | 0 | | | | | routed logic |
| worst setup and hold slack, slow and fast cells | at least 0 ns | 1.94, 0.12 | | | | | routed logic |
| stretch: untrimmed RMS phase error | at most 5.6 deg | 1.09 | 1.02 | 1.05 | 1.10 | not run | extracted core |
| stretch: S11, 8 to 11 GHz | at most -10 dB | -12.9 | -12.6 | -12.7 | -13.1 | | extracted core |
| VGA core area, as signoff reports it | | 64,226 um^2 | | | | | layout |

ci-10 took 26.2 minutes of wall time and 146.9 CPU-minutes of user time on 8 cores, within the
150 CPU-minutes that a two-core landing allows, with a margin of 3 (doc/cpu.md, section 11).
Run ci-11, the same on the commit that adds the datasheet and the last style changes, gave the
same figures and verdicts in 24.1 minutes and 141.4 CPU-minutes. The
one row still missed is the trim span below the zero word on two mismatch samples, after four
recorded attempts (doc/failures.md, item 19). It stands in signoff/pending, which `make check`
prints. The design review's findings and the tests that show each fix are in
doc/design_review.rst, and the failures met, with their attempts, in doc/failures.md.

## 2. Commands

    make sim CORNER=tt     AC over all 64 states at one corner: prints the RMS phase and amplitude
                           error from 8 to 11 GHz (and mean S21, S11), at the trim word's 0 dB code
    make trim DIE=mc3      the production trim on fixed-seed mismatch die 3 at the typical corner
    make layout            draws the VGA core (layout/vga_core.py), extracts it, runs
                           `signoff run signoff/vga_core.toml` (DRC, LVS, extraction, the core
                           bench) and prints the extracted capacitance of the PPF outputs and the
                           summing nodes
    make model CORNER=tt   the Verilog-A model against the transistors at one corner: prints the
                           64 states of both side by side, then writes the model's Touchstone
                           record over 8 to 11 GHz at every trim word
    make logic             the decoder testbench and the reset test in Icarus, then the OpenROAD flow
    make check             builds everything from source, runs pytest, runs `signoff run` on each
                           configuration in signoff/, then prints signoff/pending

Also: `make test` (pytest), `make plots` (the datasheet's curves at tt) and `make crossings`
(each block's shortest bench at the corner crossings, outside CI, doc/crossings.md). `make
build` draws the core's GDS, writes its extracted netlist, compiles the Verilog-A model and
builds the logic's Icarus image. The layout script runs under KLayout's Python, `PYTHON_EXE`.
`.ci/run` installs the Python packages of requirements.txt and runs `make check`.

The whole-circuit benches simulate the extracted core: signoff's extraction of the layout, with
selft=0 added to its HBTs as the schematic has it (layout/selft0.py). With the kit's thermal
network on, the operating point of every AC state stalls on the idle VGAs. Runs with selft=1 on
the conducting devices moved the headroom by 7 to 8 mV and the word weight error by 0.5 points
(doc/design_review.rst, V4).

## 3. Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). It is
not part of this repository. `signoff/arivec.toml` names the blocks and benches and includes the
specification's locked limits (`signoff/arivec.limits.toml`, an unchanged copy). The last line of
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
| circuits/ | one block a file: vga_core (drawn), ppf, bias, combiner, level_shifter, base_driver, and the top arivec |
| layout/ | the VGA core's layout script (klayout.db on the kit's PCells), the net capacitance report, the selft=0 copy of the extraction |
| rtl/ | the logic (arivec_ctrl.sv), its generated table, the d_cosim wrapper |
| tb/ | the decoder and reset testbenches, the reference model |
| flow/ | the OpenROAD flow of the logic: settings, constraints, the run script and its timing script |
| benches/ | plain ngspice decks, bench parts (balun, next stage, logic, code sequences), dev checks and the corner-crossing configuration |
| model/ | the Verilog-A model of the macro |
| arivec/ | Python: measurement definitions, the trim procedure, the AC, core, review and model benches, post scripts, the steering table |
| scripts/ | generators (steering table, code sequences), the logic build, the datasheet's plots |
| tests/ | pytest; tests/cases/ holds inputs the project writes itself (with their generator), tests/faults/ the planted faults |
| signoff/ | sign-off configurations (arivec, vga_core), the locked limits copies, the pending list |
| doc/ | the datasheet and its plots, the design review table, failures, CPU time, corner crossings |

Documents cited: the specification and the architecture plan of this project; "A 5-13 GHz 6-Bit
Vector-Sum Phase Shifter with +3.5 dBm IP1dB in 0.25-um SiGe BiCMOS" (Cetindogan et al.) for the
balun-and-PPF vector-sum topology; "A single chip C-band linear MMIC vector modulator on GaAs
developed for an air-borne active phased-array synthetic aperture radar" (Tieman et al.) for the
later per-state correction table.
