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

RESULTS_TEXT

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
