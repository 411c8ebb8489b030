# arivec

arivec is a 6-bit vector-sum phase shifter hard macro for the beamforming front end of an X-band
(8 to 11 GHz) phased-array radio on IHP SG13G2, with production I/Q gain trim. A balun and a
second-order RC polyphase filter (PPF) make I and Q; four emitter-degenerated npn13G2 VGAs
(I+, I-, Q+, Q-) weight them with 5-bit current-steering words and sum them on shunt-peaked loads;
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
 source --[ Q = 10 ]--+--[ rppd/cap_cmim ]--I--[VGA I+]--+  I+/I- share one 10 mA tail,            RL + L to vdd
 (bench)   (bench)    |  Q leads I 90 deg  I--[VGA I-]--+  Q+/Q- likewise (make-before-break)
                      |                    Q--[VGA Q+]--+--- outp/outn (summing node) --------------[EF]--> 100 ohm diff
                vcm (centre tap)           Q--[VGA Q-]--+                                                 (bench)
 code[5:0] trim[4:0] clk rst_n --> [logic, 1.2 V] --> [17 level shifters] --> [20 base drivers, bias tree, 2.5 V]
```

## Results

The VGA core is drawn (`make layout`): 64,226 um^2 (296 x 217 um), zero DRC errors, an LVS
match, and the whole-circuit benches below simulate its extraction. The other blocks are still
schematics with wire loads estimated from the core's floorplan. Every figure names the run that
made it. Run **ci-7** is `.ci/run` with an empty HOME on a clean clone of the commit that holds
these circuits and benches (2026-12-21); the runs are listed in doc/design_review.rst,
section 3. Corners: tt (27 C, 2.5 V and 1.2 V); slow_hot and slow_cold (slow MOS, worst-case R,
C and HBT, 85 C and -40 C, 2.375 V and 1.08 V); fast_cold (fast MOS, best case, -40 C, 2.625 V
and 1.32 V). Mismatch: eight fixed seeds at tt. The limits are the specification's.

| row | limit | tt | slow_hot | slow_cold | fast_cold | mismatch, tt | netlist |
|---|---|---|---|---|---|---|---|
| RMS phase error after trim, 64 states, 8 to 11 GHz | at most 4.0 deg | 0.75 | 1.02 | 1.05 | 1.00 | 1.04 to 1.38 | extracted core |
| RMS amplitude error after trim | at most 1.0 dB | 0.088 | 0.135 | 0.142 | 0.142 | 0.13 to 0.28 | extracted core |
| Mean S21 at 10 GHz, balun included | at least -8 dB | -2.98 | -6.12 | -4.02 | +0.56 | | extracted core |
| IP1dB at 10 GHz, state 0 | at least -10 dBm | -2.30 | -0.43 | | | | extracted core |
| Carrier sideband, 20 mVpp 50 MHz on 1.2 V | at most -40 dBc | -77.0 | -74.4 | | | | extracted core |
| Power | at most 110 mW | 102.0 | | | | | extracted core |
| Function: 16 codes through the logic (step) | at most 5.6 deg | 1.74 | | | | | extracted core |
| Function: path-switching crossings | at most 5.6 deg | 1.66 | 0.92 | 0.75 | 1.82 | | extracted core |
| Headroom, least V_CE of the cascode stack | at least 0.5 V | 0.887 | 0.762 | 0.628 | 0.938 | | extracted core |
| Decoder bench failures | 0 | 0 | | | | | logic |
| Reset test: output bits unknown after reset (logic-1) | 0 | 0 | | | | | logic |
| Flow: routing and antenna violations (logic-1) | 0 | 0 | | | | | routed logic |
| Flow: worst setup slack, slow and fast cells, 200 MHz (logic-1) | at least 0 ns | 1.566 | | | | | routed logic |
| Flow: worst hold slack, slow and fast cells (logic-1) | at least 0 ns | 0.114 | | | | | routed logic |
| Model against transistors: difference of the RMS phase error, 10 GHz | within 1.0 deg | 0.012 | 0.044 | 0.027 | 0.000 | | extracted core |
| The model's own RMS phase error, 10 GHz, after its trim | at most 4.0 deg | 0.65 | | | | | model |
| Stretch: untrimmed RMS phase error | at most 5.6 deg | 1.09 | 1.02 | 1.05 | 1.10 | not run | extracted core |
| Stretch: S11, 8 to 11 GHz | at most -10 dB | -12.9 | -12.6 | -12.7 | -13.1 | | extracted core |
| RMS phase error of the core alone, 10 GHz (vga_core.toml) | at most 4.0 deg | 0.98 | 0.68 | 0.65 | 1.03 | | extracted core |

The model's two rows are from run model-1 (section Model); every other figure is from ci-7,
which was green (SIGNOFF OPEN for arivec with only the items of
signoff/pending open, SIGNOFF PASS for vga_core, both planted faults caught) in 19.8 minutes and
111 CPU-minutes of user time on 8 cores, within the 150 CPU-minutes that a two-core landing
allows (doc/cpu.md). Run ci-8, the same on the next commit (documents, pending rows and the
crossings record only), was green with the same verdicts in 22.1 minutes and 130 CPU-minutes,
and run ci-9 (one code clean-up, same figures) in 25.5 minutes and 144 CPU-minutes: the same work
varies by up to 30 % in user time on this machine, so the budget's margin is thin. The summing-node loads are 30 ohm with a 283 pH peaking inductor each, which
put the mean S21 at slow_hot 1.9 dB inside its limit (it was -7.83 dB with 44 ohm alone in
ci-5). The inductor is the kit's inductor2 cell, modelled from its geometry, since the kit has
no simulation model for it.

The trim (the production procedure at 10 GHz): at tt it measures +0.31 dB of I/Q imbalance at
the 0 dB word 14, chooses word 17 and leaves -0.02 dB, with a residual quadrature error of
+0.02 deg. Across the corners and samples it chose words 14 to 18, and the residual quadrature
error stayed within 0.68 deg (ci-7, extracted core). The trim's range and steps (trimsweep
bench): at least +1.65 / -1.70 dB about the word where Q equals I at the four corners, steps
0.10 to 0.14 dB, monotonic. On the eight mismatch samples the zero word runs from 13 to 20, the
span up is 1.51 to 2.34 dB and the span down 1.36 to 2.13 dB: two samples miss the 1.5 dB below
their zero word, which stays in signoff/pending. After a code change the output settles to
0.1 dB in 2.18 ns and to 1 deg in 1.74 ns from the launch edge (step bench at tt, ci-7).

The trim bench does not sweep the untrimmed states on the mismatch samples, where no row reads
them; `make trim DIE=mcN` still prints the figure for one die.

A tail switch's make edge used to push the idle input pair's V_CE to 1.63 V at fast_cold, over
the model's 1.6 V. A 355 kohm bleed from each tail node to vss now keeps an idle VGA near its
operating levels, and the crossings bench prints no safe-operating-area warning at any corner
(ci-7).

The unmet rows and everything not yet built are listed in `signoff/pending`, which `make check`
prints. The design review's findings and the tests that show each fix are in
doc/design_review.rst; the failures met, with their attempts, in doc/failures.md; CI's CPU time
in doc/cpu.md; the corner crossings in doc/crossings.md.

## Logic

The logic registers the 6-bit phase code and the 5-bit trim word on the 200 MHz clock, decodes
the code, and registers every output again, so the level shifters see only flip-flop outputs
and never a decode glitch. The decode looks up the first-quadrant pair (|I|, |Q|) of code[3:0]
in the table that scripts/gen_table.py writes from arivec/table.py, and code[5:4] rotates it in
90 deg steps. Odd quadrants swap the two words, and the signs (I, Q) are (+,+), (-,+), (-,-) and
(+,-) in quadrants 0 to 3, so code 16 is +90 deg (wi 0, wq 31, Q positive). The trim word passes
through both ranks, so it changes on the same edge as the words it trims. The RTL is
rtl/arivec_ctrl.sv, for sg13g2_stdcell at 1.2 V.

The ports are listed below.

| port | bits | direction | function |
|---|---|---|---|
| clk | 1 | in | 200 MHz clock, rising edge |
| rst_n | 1 | in | reset, active low, asserted asynchronously and released on the clock |
| code | 6 | in | phase code k, for k x 5.625 deg |
| trim | 5 | in | I/Q trim word, 14 for 0 dB, higher words lowering the Q gain |
| wi, wq | 5 each | out | I and Q steering words |
| sel_i, sel_q | 1 each | out | 1 enables the I- or Q- path (negative sign) |
| tq | 5 | out | the registered trim word |

The latency and the reset state, which the benches are built on, are given in the table below.

| item | value |
|---|---|
| latency | a code and trim word taken at rising edge n reach the outputs at edge n+1 |
| reset state | wi 31, wq 0, sel_i 0, sel_q 0, tq 14 (code 0 at the 0 dB trim word) |
| after the release | the reset state holds until the second rising edge |

The outputs take the reset state as soon as rst_n falls, with the clock running or stopped and
whatever the inputs carry. After the release the input registers take code and trim at every
rising edge, so the array controller must present a valid code and trim word by the first one.

### Benches

Two Icarus testbenches check the logic. The decoder testbench (benches/decoder.sh, figure
decoder.failures) compares every code at five trim words, and the step sequence, with a
reference model written from the nearest-pair rule. It also checks the latency, the reset state
and that the outputs change only on a rising edge. The reset testbench (benches/reset.sh, figure
reset.unknown_outputs) leaves code and trim unknown (X) through every reset, and asserts rst_n
with the clock stopped low, stopped high and running, in mid-cycle and on a rising edge. Every
output bit is sampled every 0.25 ns from the first assertion, and the bits found X or Z are
counted. The bench also fails when a known output leaves the reset state too early, or when tq
does not follow the trim word after the release. The same testbench runs on a gate-level
netlist with the kit's cell models, without delays (NETLIST=file).

### Flow

flow/run.sh runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2)
from synthesis of rtl/ (Yosys with read_slang) to the routed and filled block, on one thread,
in $SIGNOFF_DIR or else build/flow. The flow repairs timing against the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty of sg13g2_stdcell together. Each corner is then timed in an
OpenSTA session of its own on the routed block with the flow's OpenRCX parasitics, and the
routed netlist runs the reset testbench. The constraints (flow/constraint.sdc) are listed below.

| constraint | value |
|---|---|
| clock | 5 ns (200 MHz), propagated |
| derate | 5 %, early and late, on cells and nets |
| code, trim and rst_n | from the array controller, 2.5 ns at most and 0.3 ns at least after the clock, driven by sg13g2_buf_2 |
| outputs | settled within the 5 ns period (output delay 0), 0.1 pF each |

Each output drives a level shifter, whose input inverter and 32 um high-voltage pull-down take
81 fF at tt (benches/dev/level_shifter_cin.spice, the shifter alone on the schematic), and
0.1 pF covers the wire. Besides the two corners and a 0.1 ns hold margin, the settings
(flow/config.mk) put the routing tracks on the cells' grid, use one clock buffer type in
clusters of 8, leave out the IR-drop analysis, and give both routers one access point a pin
(flow/pin_access.tcl). In trial runs the last made routing about four times cheaper in CPU time,
with the same clean result.

Run **logic-1** is `signoff sim signoff/arivec.toml` with the benches decoder, reset and flow on
the commit that holds these files (2026-12-21). Its figures are given below.

| figure | value |
|---|---|
| decoder failures | 0 |
| reset test, output bits unknown, RTL | 0 |
| reset test, output bits unknown, routed netlist | 0 |
| routing DRC errors | 0 |
| antenna violations | 0 |
| worst setup slack, slow corner | 1.566 ns |
| worst setup slack, fast corner | 2.107 ns |
| worst hold slack, slow corner | 0.114 ns |
| worst hold slack, fast corner | 0.121 ns |
| cells | 157 (28 flip-flops, 45 buffers from timing repair, 5 clock buffers) |
| cell area | 2,517 um^2 |
| block | 123.5 x 123.5 um, 33 % of the core used |
| CPU time of the flow bench | 58 s of user time |

The worst setup path is the reset release's recovery check at the slow corner. The worst hold
path ends at an input register at the slow corner, close to the 0.1 ns margin that the flow's
hold repair aims for. The core is sized for 30 % use, and the stock power rings add 17.5 um on
each side.

## Model

model/arivec.va is a Verilog-A model of the whole macro with the ports of the top subcircuit, so
it takes the transistors' place in the AC bench (50 ohm source, bench balun, 100 ohm next
stage). `make build` compiles it with OpenVAF into build/model/arivec.osdi. The logic inputs are
voltages, a bit being 1 above vdd_logic / 2. The model is linear but for a tanh limit at each
VGA input, and each block is written as its own equations. The table below lists them with the
block bench that fits each; every block bench simulates the sign-off corner's models and cells.

| block | model | block bench |
|---|---|---|
| PPF | each resistor and capacitor of circuits/ppf.spice as its own branch, the resistor bodies' capacitance at each node and each output's wire load | the PPF with the VGA inputs on its outputs, driven from each input in turn over 8 to 11 GHz; Kirchhoff's current law at every node is linear in the branches and is solved by least squares |
| VGA inputs | R \|\| C on each PPF output | the core bench's input admittance at 10 GHz |
| VGA | a tanh limit, then five bit transconductances, each behind its own first-order pole, summed over the set bits; sel inverts a path | the extracted core alone with its tails, rails and trim lines set from the bias bench: the I+ path's 32 words at 10 GHz, and a DC transfer at state 0 |
| trim | a path keeps (31 + T_ref) / (31 + T) of its current, T being its trim cells' units: a pedestal and one weight a DAC bit, the I cells on the complement word | the bias tree with two steering-node replicas on each trim line, a DC sweep over the 32 trim words |
| summing nodes | the rppd load in series with the peaking inductor, the node's capacitance, and the core's output admittance, which grows with the steered current | the combiner and the next stage with an AC current into the summing nodes; the core's output admittance at states 0 and 8 |
| followers | a gain with a delay behind R and L | the combiner bench's transfer and output impedance |

The `model` bench (arivec/modelbench.py) runs the block benches, writes the fitted parameters as
a model card into its run folder, and runs the production trim procedure on the model. At the
word it chooses, the model and the transistors (the AC bench's states, extracted core) each solve
the 64 states at 10 GHz. The bench prints model_err_deg, the difference of the two RMS phase
errors (row model_agreement, every corner), model_rms_phase_deg (row model_rms_phase, tt),
transistor_rms_phase_deg, the worst differences state by state, and each part's user time. The
table below gives the figures of run model-1, `signoff sim signoff/arivec.toml model --corner C
-j 1` at each corner on commit f4fbb6e, one corner or two at a time.

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| model_err_deg (row model_agreement, within 1.0 deg) | 0.012 | 0.044 | 0.027 | 0.000 |
| RMS phase error, model / transistors, deg | 0.652 / 0.640 | 0.727 / 0.683 | 0.678 / 0.651 | 0.605 / 0.605 |
| RMS amplitude error, model / transistors, dB | 0.064 / 0.066 | 0.066 / 0.070 | 0.064 / 0.067 | 0.065 / 0.065 |
| worst difference of a state's phase error, deg | 0.053 | 0.130 | 0.063 | 0.044 |
| worst difference of a state's amplitude about the mean, dB | 0.018 | 0.022 | 0.017 | 0.014 |
| mean S21, model / transistors, dB | -2.69 / -2.98 | -5.79 / -6.12 | -3.82 / -4.02 | +0.85 / +0.56 |
| trim word chosen on the model | 17 | 14 | 14 | 17 |
| the model's worst RMS phase error over 8 to 11 GHz, deg | 0.76 | 1.07 | 1.06 | 1.01 |
| user time: block benches / transistors / whole run, s | 19 / 119 / 147 | 21 / 237 / 267 | 12 / 91 / 111 | 11 / 117 / 136 |

The trim procedure on the model chooses the words that the trim bench chose on the transistors
(doc/cpu.md, section 3). Over 8 to 11 GHz, which no fit aims at, the model's worst RMS phase
error is within 0.05 deg of the transistors' in ci-7. At slow_hot the 64 transistor states alone
take 237 s of user time. CI runs the bench at the four corners and once more for the planted
fault, about 13 CPU-minutes by these runs.

The model's mean S21 is 0.2 to 0.33 dB above the transistors' at every corner, while the states'
phase errors agree within 0.13 deg and their amplitudes within 0.022 dB. About half of the offset
is the simulator's. In ngspice the AC response of the core's selft=0 HBTs changes when a
self-heating HBT (selft=1, as in the followers and the bias tree) stands after the core in the
deck, and not when it stands before it: at tt the core and combiner at state 0 lose 0.17 dB that
way (run order-1, ngspice on the core bench's deck with the combiner or one follower-sized HBT
added). The block benches have no such device after the core, and the whole macro has.

The planted circuit fault (tests/faults/ppf_stage2_cap_of_stage1.patch: one stage-2 capacitor of
the PPF with stage 1's size) moves model_rms_phase_deg to 4.59 deg at tt against 4.55 deg on the
transistors, with model_err_deg 0.045 (run fault-1, the same bench on a patched copy of commit
f4fbb6e), so the row fails.

`make model CORNER=tt` runs the bench, prints the 64 states side by side and writes the model's
record from the same card: build/model/touchstone/trimNN/codeKK.ts, one Touchstone 2.0 file a
trim word and code (2048 files) over 8 to 11 GHz on the 0.1 GHz grid. Port 1 is the 50 ohm input
of the bench balun and port 2 the 100 ohm differential output; version 2.0 holds the two
reference impedances. The model is unilateral, and its input and output matches do not move
with the state.

## Commands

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
    make check             builds everything from source, runs pytest, runs `signoff run` on each
                           configuration in signoff/, then prints signoff/pending

Also: `make logic` (the decoder bench, the reset test and the OpenROAD flow), `make test` (pytest) and `make crossings` (each block's
shortest bench at the corner crossings, outside CI; doc/crossings.md). `make build` draws the
core's GDS, writes its extracted netlist and compiles the Verilog-A model, so `make check` finds
them. The layout script runs under KLayout's Python, `PYTHON_EXE`.

The whole-circuit benches simulate the extracted core: signoff's extraction of the layout, with
selft=0 added to its HBTs as the schematic has it (layout/selft0.py). With the kit's thermal
network on, the operating point of every AC state stalls on the idle VGAs. Runs with selft=1 on
the conducting devices moved the headroom by 7 to 8 mV and the word weight error by 0.5 points
(doc/design_review.rst, V4).

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`); it is
not part of this repository. `signoff/arivec.toml` names the blocks and benches and includes the
specification's locked limits (`signoff/arivec.limits.toml`, an unchanged copy). The last line of
`signoff run` is the verdict: **only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that all
that failed is listed in `signoff/pending`; it is not a sign-off.

## Layout of the repository

| folder | what |
|---|---|
| circuits/ | one block a file: vga_core (drawn), ppf, bias, combiner, level_shifter, base_driver, and the top arivec |
| layout/ | the VGA core's layout script (klayout.db on the kit's PCells), the net capacitance report, the selft=0 copy of the extraction |
| rtl/ | the logic (arivec_ctrl.sv), its generated table, the d_cosim wrapper |
| tb/ | the decoder and reset testbenches, the reference model |
| flow/ | the OpenROAD flow of the logic: settings, constraints, the run script and its timing script |
| benches/ | plain ngspice decks (step, crossings, ripple, ip1db, bias, ppf_load), bench parts (balun, next stage, logic, code sequences), dev checks and the corner-crossing configuration |
| model/ | the Verilog-A model of the macro (arivec.va) |
| arivec/ | Python: measurement definitions (measure.py), the trim procedure (trimproc.py), the AC benches (acbench.py), the model bench (modelbench.py), the core bench, review benches, post scripts, the steering table |
| scripts/ | generators (steering table, code sequences) and the logic build |
| tests/ | pytest; tests/cases/ holds inputs the project writes itself (with their generator); tests/faults/ the planted faults |
| signoff/ | sign-off configurations (arivec, vga_core), the locked limits copies, the pending list |
| doc/ | the design review table, failures, CPU time, corner crossings, the layout picture |

Documents cited: the specification and the architecture plan of this project; "A 5-13 GHz 6-Bit
Vector-Sum Phase Shifter with +3.5 dBm IP1dB in 0.25-um SiGe BiCMOS" (Cetindogan et al.) for the
balun-and-PPF vector-sum topology; "A single chip C-band linear MMIC vector modulator on GaAs
developed for an air-borne active phased-array synthetic aperture radar" (Tieman et al.) for the
later per-state correction table.
