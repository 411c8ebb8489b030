# arivec datasheet

6-bit vector-sum phase shifter, 8 to 11 GHz, IHP SG13G2

## 1. Description

arivec is a hard macro for the beamforming front end of an X-band phased-array radio. A 6-bit
phase code sets the output phase in steps of 5.625 deg over the full circle, and a 5-bit trim
word cancels the die's I/Q gain imbalance after a production measurement at 10 GHz.

The input is a 50 ohm source behind a transformer balun (1:1.4, Q of 10), which is part of the
bench and not of the macro. A second-order RC polyphase filter (PPF) of rppd and cap_cmim makes
I and Q with Q leading I by 90 deg. Four emitter-degenerated npn13G2 VGAs (I+, I-, Q+, Q-) weight
the quadrature signals and sum them on two shunt-peaked loads, and emitter followers drive the
100 ohm differential next stage.

Each VGA runs its transconductor at a fixed tail current. The 5-bit word only moves the RF
current between the summing node and a dump to vdd, and every out and dump base pair is driven
as complements between the same two rails, so the word divides the current by emitter area
alone (w/31). Neither the PPF's load nor the VGA's phase moves with the word. The trim cells are
a third dump on each steering node whose share follows a 5-bit DAC through a translinear offset,
so the Q gain against the I gain moves as a pure current ratio in near-equal steps.

Each side of a VGA takes its input through five separate Nx = 1 HBTs, so the kit's per-device
area error averages over five draws; they set most of the die's I/Q imbalance as one Nx = 5
device (doc/budget.md). Each steering node is fed at the centre of its out devices and strapped
on the two top metals, and the steering base lines are stacked on Metal2 to Metal4, so every
conducting device sees the same emitter and base potential at DC and at 10 GHz.

```
 50 ohm   balun 1:1.4     2-stage RC PPF       four VGAs (degenerated pair + 5-bit steering)     combiner     EF
 source --[ Q = 10 ]--+--[ rppd/cap_cmim ]--I--[VGA I+]--+  I+/I- share one 10 mA tail,            RL + L to vdd
 (bench)   (bench)    |  Q leads I 90 deg  I--[VGA I-]--+  Q+/Q- likewise (make-before-break)
                      |                    Q--[VGA Q+]--+--- outp/outn (summing node) --------------[EF]--> 100 ohm diff
                vcm (centre tap)           Q--[VGA Q-]--+                                                 (bench)
 code[5:0] trim[4:0] clk rst_n --> [logic, 1.2 V] --> [17 level shifters] --> [20 base drivers, bias tree, 2.5 V]
```

## 2. Pins

The macro's pins are listed below. The logic's pins are at the 1.2 V logic supply, all others
in the 2.5 V domain.

| pin | direction | function |
|---|---|---|
| rf_in_p, rf_in_n | input | RF input from the balun's secondary |
| vcm | output | DC bias for the balun's centre tap |
| rf_out_p, rf_out_n | output | RF output, emitter followers into 100 ohm differential |
| iref | input | bias reference, exactly 100 uA drawn from the pin (section 3) |
| vdd | supply | analog supply, 2.5 V |
| vdd_logic | supply | logic supply, 1.2 V |
| vss | supply | ground |
| clk | input | 200 MHz clock |
| rst_n | input | asynchronous reset, active low |
| code[5:0] | input | phase code, 5.625 deg a step |
| trim[4:0] | input | trim word, 17 for the typical die |

In the SPICE top, circuits/arivec.spice, the logic's 17 outputs (wi, wq, sel_i, sel_q, tq) stand
in for clk, rst_n, code and trim, because the logic runs beside it in ngspice's d_cosim.

## 3. Operating conditions

The macro is specified over the conditions below. The four simulation corners cover their
ends.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| analog supply vdd | 2.375 | 2.5 | 2.625 | V |
| logic supply vdd_logic | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| frequency | 8 | | 11 | GHz |
| bias reference into iref, exactly | | 100 | | uA |
| clock | | 200 | | MHz |

The figures are for a reference of exactly 100 uA. A lower reference lowers the gain, and the
mean S21 at slow_hot keeps only 0.11 dB to its limit (section 4).

The corners are listed below. Slow corners take the worst-case resistor, MIM and HBT models and
the fast corner the best-case ones. The mismatch samples are eight fixed seeds of the kit's
mismatch models at tt.

| corner | MOS | R, C, HBT | vdd | vdd_logic | temperature |
|---|---|---|---|---|---|
| tt | typical | typical | 2.5 V | 1.2 V | 27 C |
| slow_hot | slow | worst case | 2.375 V | 1.08 V | 85 C |
| slow_cold | slow | worst case | 2.375 V | 1.08 V | -40 C |
| fast_cold | fast | best case | 2.625 V | 1.32 V | -40 C |

## 4. Electrical characteristics

The table below gives the main figures at each corner. Every figure is a transistor simulation
of the whole macro with the VGA core and the PPF as extracted from their layouts, the core's
steering straps and base lines added as resistor ladders from the drawn geometry, and the other
blocks as schematics with estimated wire loads (label "extracted"), from run ci-14, the whole
`.ci/run` on a clean clone (doc/design_review.rst, section 3). The RMS errors are the worst over
8 to 11 GHz on a 0.1 GHz grid, after trim.

| parameter | limit | tt | slow_hot | slow_cold | fast_cold | source |
|---|---|---|---|---|---|---|
| RMS phase error after trim | at most 4.0 deg | 1.33 | 1.53 | 1.49 | 1.50 | extracted |
| RMS amplitude error after trim | at most 1.0 dB | 0.119 | 0.170 | 0.155 | 0.139 | extracted |
| mean S21 at 10 GHz, balun included | at least -8 dB | -4.78 | -7.89 | -5.80 | -1.24 | extracted |
| IP1dB at 10 GHz, state 0 | at least -10 dBm | -1.13 | +0.60 | | | extracted |
| sideband from 20 mVpp, 50 MHz on vdd_logic | at most -40 dBc | -69.8 | -65.8 | | | extracted |
| power from both supplies | at most 110 mW | 102.0 | | | | extracted |
| phase error of 16 clocked codes | at most 5.6 deg | 1.82 | | | | extracted |
| phase error of the crossing codes | at most 5.6 deg | 1.96 | 2.95 | 3.06 | 2.02 | extracted |
| headroom, least V_CE of a conducting stack | at least 0.5 V | 0.866 | 0.742 | 0.608 | 0.957 | extracted |
| model against transistors, RMS phase error at 10 GHz | within 1.0 deg | 0.107 | 0.019 | 0.011 | 0.148 | model and extracted |
| untrimmed RMS phase error (stretch) | at most 5.6 deg | 1.33 | 1.99 | 1.97 | 1.50 | extracted |
| S11 over 8 to 11 GHz (stretch) | at most -10 dB | -15.1 | -14.8 | -15.0 | -14.7 | extracted |
| RMS phase error at 10 GHz, core bench (vga_core.toml) | at most 4.0 deg | 1.27 | 1.47 | 1.52 | 1.44 | extracted core |
| RMS phase error over 8 to 11 GHz, PPF bench (ppf.toml) | at most 4.0 deg | 0.55 | 1.02 | 0.98 | 0.92 | extracted PPF |

The mean S21 at slow_hot keeps 0.11 dB to its limit. Against run ci-10 the drawn PPF costs
about 0.8 dB, the strapped steering nodes 0.35 dB, the stacked base lines 0.2 dB and the split
input devices 0.35 dB at tt. The crossing codes' phase error grew from 0.8 to 1.8 deg to 2.0 to
3.1 deg: the stacked base lines carry 250 to 600 fF each, so the low bits' lines, whose drivers
are sized by weight, settle more slowly (doc/failures.md, item 46).

The figures on the eight mismatch samples at tt are given below as the range over the samples.

| parameter | limit | eight samples | source |
|---|---|---|---|
| RMS phase error after trim | at most 4.0 deg | 1.23 to 1.48 | extracted |
| RMS amplitude error after trim | at most 1.0 dB | 0.10 to 0.16 | extracted |
| trim word chosen | | 14 to 17 | extracted |
| imbalance before trim, at word 17 | | -0.31 to +0.05 dB | extracted |
| residual quadrature error | | -0.28 to +0.50 deg | extracted |
| word at which Q equals I (trimsweep, I+ against Q+) | | 13 to 19 | extracted |
| trim span above that word | at least 1.5 dB | 1.66 to 2.18 | extracted |
| trim span below that word | at least 1.5 dB | 1.43 to 2.22 (sample 4 misses) | extracted |
| largest trim step | at most 0.15 dB | 0.126 to 0.139 | extracted |
| mean trim step, word 0 to 31 (ci-15) | at most 0.1 dB | 0.117 to 0.125 (every sample misses) | extracted |
| trim monotonic | every word | every sample | extracted |

The curves below are from run ds-tt2, the trim, trimsweep and ip1db benches at tt as `make
plots` runs them (extracted core and PPF, the same circuits as ci-14). The first shows the
phase error of the 63 states against state 0 and the amplitude of all 64 after trim.

![Phase error and amplitude of the 64 states after trim](plot_band.png)

The 64 states at 10 GHz lie on a circle, with state 0 turned onto the real axis.

![Constellation at 10 GHz](plot_constellation.png)

The compression of state 0 is shown below.

![Compression of state 0 at 10 GHz](plot_ip1db.png)

## 5. Switching

The phase rises with the code, and code 16 is +90 deg. On the step bench's sixteen codes at tt,
a code comes within 0.1 dB of its amplitude and within 1 deg of its phase at the end of its 5 ns
slot in 3.03 ns and 1.85 ns from the launching clock edge (ci-14, extracted). The slot's end is
not yet the steady state. On some transitions the amplitude at the slot's end still lies more
than 0.1 dB from it, and other transitions take longer than 1.85 ns to come within 1 deg. No
bench of the project measures either. Code 16 lies at +89.87 deg from code 0 at tt. The tail
switches change make-before-break, and the crossings bench shows no safe-operating-area warning
at any corner.

The word rounding alone leaves 0.42 deg of RMS phase error and 0.07 dB of RMS amplitude error
over the 64 codes, with a worst entry of 0.93 deg at codes 5 and 11 of each quadrant
(scripts/gen_table.py).

## 6. Logic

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
| trim | 5 | in | I/Q trim word, 17 for the typical die, higher words lowering the Q gain |
| wi, wq | 5 each | out | I and Q steering words |
| sel_i, sel_q | 1 each | out | 1 enables the I- or Q- path (negative sign) |
| tq | 5 | out | the registered trim word |

The latency and the reset state, which the benches are built on, are given in the table below.

| item | value |
|---|---|
| latency | a code and trim word taken at rising edge n reach the outputs at edge n+1 |
| reset state | wi 31, wq 0, sel_i 0, sel_q 0, tq 17 (code 0 at the typical die's trim word) |
| after the release | the reset state holds until the second rising edge |

The outputs take the reset state as soon as rst_n falls, with the clock running or stopped and
whatever the inputs carry. After the release the input registers take code and trim at every
rising edge, so the array controller must present a valid code and trim word by the first one.

### 6.1 Testbenches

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

### 6.2 Flow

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
0.1 pF covers the wire. The ports are buffered with sg13g2_buf_2, the cell that the transistor
benches drive the level shifters with. Besides the two corners and a 0.1 ns hold margin, the
settings (flow/config.mk) put the routing tracks on the cells' grid, use one clock buffer type
in clusters of 8, leave out the IR-drop analysis, and give both routers one access point a pin
(flow/pin_access.tcl). In trial runs the last made routing about four times cheaper in CPU time,
with the same clean result.

The figures of the decoder, reset and flow benches in run ci-10 are given below. Run ci-14 gave
0 failures, 0 unknown outputs and 0 violations, with the reset word now 17, a setup slack of
1.538 ns (slow) and 2.098 ns (fast) and a hold slack of 0.118 ns (slow) and 0.125 ns (fast).

| figure | value |
|---|---|
| decoder failures | 0 |
| reset test, output bits unknown, RTL | 0 |
| reset test, output bits unknown, routed netlist | 0 |
| routing DRC errors | 0 |
| antenna violations | 0 |
| worst setup slack, slow corner | 1.937 ns |
| worst setup slack, fast corner | 2.273 ns |
| worst hold slack, slow corner | 0.131 ns |
| worst hold slack, fast corner | 0.121 ns |
| cells | 155 (28 flip-flops, 43 buffers from timing repair, 5 clock buffers) |
| cell area | 2,546 um^2 |
| block | 123.5 x 123.5 um (15,244 um^2), 33 % of the core used |
| CPU time of the flow bench | 59 s of user time (flow-2) |

The worst setup path is the reset release's recovery check at the slow corner. The worst hold
path is at the fast corner, close to the 0.1 ns margin that the flow's hold repair aims for. The core is sized for 30 % use, and the stock power rings add 17.5 um on
each side.

## 7. Trim

The production trim is run once for each die at 10 GHz (`make trim DIE=mcN`, and the trim bench
at every corner and sample). It proceeds as follows:

1. Measure eight states (codes 0, 8, 16, ..., 56) at the reset word 17, the typical die's zero.
2. Fit the four complex path gains (I+, I-, Q+, Q-) by least squares.
3. Take the I/Q gain imbalance as the ratio of the mean Q to the mean I path magnitude, and the
   residual quadrature error as arg(gQ / gI) - 90 deg.
4. Choose the word whose design law best cancels the imbalance, apply it and measure again.
   While the residue is over half a step, move one word toward zero and measure again.
5. Stop with an error if the imbalance lies outside the trim range. The word is never clipped.

The trim law at tt is shown below. Higher words lower the Q gain against the I gain.

![Trim law at 10 GHz](plot_trim_law.png)

The trim's results and its range and steps at each corner are listed below (trim and
trimsweep benches, ci-14, extracted). The span is counted from the word at which Q equals I
in the trimsweep bench, which measures code 16 against code 0 at every trim word. The trim DAC
sets the Q cells from the word with a pedestal of 5 units and the I cells from its complement
with 3, against 47 units through the translinear pairs, so equal cells sit at word 14.5 and a
step is 0.123 to 0.125 dB by design. The drawn PPF leaves the slow corners about 0.37 dB below
the typical die, so the corners' zero words run from 13 to 17 about the DAC's middle, and the
reset word is the typical die's 17.

The specification asks for 0.1 dB steps, and the mean step misses them at every corner and on
every sample (section 10). Thirty-one steps of 0.1 dB span 3.1 dB, while 1.5 dB on either side
of the corners' zero words needs about 3.44 dB, since the corners' imbalance spreads over
0.44 dB. The steps are kept coarser so that the span holds at every corner.

| parameter | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| imbalance before trim, at word 17 | -0.05 dB | -0.42 dB | -0.38 dB | 0.00 dB |
| trim word chosen | 17 | 13 | 14 | 17 |
| residual quadrature error | -0.02 deg | -0.09 deg | -0.02 deg | -0.06 deg |
| word at which Q equals I | 16 | 13 | 14 | 17 |
| span up | 1.92 dB | 1.55 dB | 1.72 dB | 2.06 dB |
| span down | 1.83 dB | 2.15 dB | 2.11 dB | 1.72 dB |
| steps | 0.112 to 0.129 dB | 0.109 to 0.129 dB | 0.112 to 0.139 dB | 0.114 to 0.130 dB |
| mean step, word 0 to 31 (ci-15; at most 0.1 dB) | 0.121 dB | 0.119 dB | 0.123 dB | 0.122 dB |
| phase change of Q against I over the 32 words | 0.29 deg | 0.71 deg | 0.50 deg | 0.17 deg |

The range on the mismatch samples is given in section 4. On one of the eight samples the span
below the word at which Q equals I is short of 1.5 dB (section 10).

## 8. Behavioural model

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
table below gives the figures of run ci-14 (the user times are those that the bench printed in
that run, with the other benches running beside it).

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| model_err_deg (row model_agreement, within 1.0 deg) | 0.107 | 0.019 | 0.011 | 0.148 |
| RMS phase error, model / transistors, deg | 1.156 / 1.263 | 1.152 / 1.171 | 1.291 / 1.280 | 1.289 / 1.437 |
| RMS amplitude error, model / transistors, dB | 0.081 / 0.087 | 0.087 / 0.092 | 0.091 / 0.099 | 0.078 / 0.080 |
| worst difference of a state's phase error, deg | 0.79 | 0.64 | 0.55 | 0.90 |
| worst difference of a state's amplitude about the mean, dB | 0.077 | 0.076 | 0.076 | 0.079 |
| mean S21, model / transistors, dB | -4.58 / -4.78 | -7.62 / -7.89 | -5.67 / -5.80 | -1.08 / -1.24 |
| trim word chosen on the model | 17 | 13 | 14 | 17 |
| the model's worst RMS phase error over 8 to 11 GHz, deg | 1.25 | 1.51 | 1.49 | 1.34 |
| user time: block benches / transistors, s | 10 / 133 | 43 / 371 | 113 / 96 | 23 / 72 |

The trim procedure on the model chooses the words that the trim bench chose on the transistors
(section 7). The model's mean S21 sits 0.14 to 0.27 dB above the transistors'. Every HBT now runs
at selft=0 (design review W2), so the simulator's ordering effect that carried about half of the
earlier 0.2 to 0.33 dB is gone; what is left, and the states' phase differences of up to 0.9 deg,
grew with the stacked base lines, whose RF impedance the model's bit cells do not hold.

The planted circuit fault (tests/faults/ppf_stage2_cap_of_stage1.patch: one stage-2 capacitor of
the PPF drawn with stage 1's size) moved model_rms_phase_deg to 4.59 deg in run fault-1 on the
earlier core. Since the PPF is drawn the slip is a patch of layout/ppf.py, and on the core as
now built it moves the model's figure from 1.16 to 3.70 deg at tt (run ci-12), under the row's
4.0 deg, so the row no longer catches it (section 10). signoff/ppf.toml's own row catches the
same slip at 5.8 to 6.3 deg, and LVS the PPF's other planted fault.

`make model CORNER=tt` runs the bench, prints the 64 states side by side and writes the model's
record from the same card: build/model/touchstone/trimNN/codeKK.ts, one Touchstone 2.0 file a
trim word and code (2048 files) over 8 to 11 GHz on the 0.1 GHz grid. Port 1 is the 50 ohm input
of the bench balun and port 2 the 100 ohm differential output; version 2.0 holds the two
reference impedances. The model is unilateral, and its input and output matches do not move
with the state.

## 9. Layout

The VGA core (the four VGAs with their steering, trim and tail switches and the keep-alive
bleeds) is drawn by layout/vga_core.py on the kit's PCells. Each steering row is fed at the
centre of its out devices through a TopMetal2 lane and strapped on TopMetal1 and TopMetal2 with
one via column an emitter; the out devices sit about the feed with the dumps and trim cells
outside them. The base lines run 0.8 um wide on Metal2 to Metal4. Each VGA side takes its input
through five Nx = 1 devices. In run ci-14 signoff reported an area of 67,158 um^2
(vga_core.area_um2), no DRC violation and an LVS match, and the core bench on the extracted
netlist met its row at the four corners (section 4). At the full word the conducting emitters
of a row sit within 0.047 mV of each other, 0.066 mV along the strap and 0.024 mV along a base
line (`make layout`, a DC run of the extracted netlist with its ladders at tt).

![VGA core layout](vga_core_layout.png)

The PPF is drawn by layout/ppf.py from rppd and cap_cmim PCells: the four branches of a stage
are translations of one branch, each stage's input nodes run as buses between vss shields so
that every branch's R and cross C are wired alike, and the four outputs fan out to the core's
trunks on runs of equal length (95.4 um). In run ci-14 signoff reported 23,785 um^2, no DRC
violation and an LVS match, and the four outputs carry 10.28 fF each. The bias tree, the
combiner, the level shifters and the base drivers are schematics with estimated wire loads
and are not drawn. The logic's routed block is 123.5 x 123.5 um (section 6.2).

![PPF layout](ppf_layout.png)

## 10. Not met

The items below stand in signoff/pending, and `make check` prints them.

| item | limit | figure | reason |
|---|---|---|---|
| trim span below the zero word, mismatch samples | at least 1.5 dB | 1.43 dB on sample 4 | the sample's I+ and Q+ pair sits at word 19 while the corners take 13 to 17; six recorded attempts (doc/failures.md, items 19 and 40 to 42) |
| mean trim step, word 0 to 31, corners and mismatch samples | at most 0.1 dB | 0.123 dB at slow_cold, 0.125 dB on sample 3 (ci-15) | 0.1 dB steps span 3.1 dB, too little for 1.5 dB on either side of every corner's zero word; the law that met 0.1 dB broke the span at every corner; four recorded attempts (doc/failures.md, item 50) |
| planted PPF fault caught by the model row | model_rms_phase over 4.0 deg | 3.70 deg | the model follows the slip (from 1.16 deg) but stays under the row; signoff/ppf.toml's own row catches it |
| strip and base-line resistance in the extraction | | | 'tool:' signoff's extraction gives none; layout/strips.py's ladder stands in |

The following were not run or are not settled:

- The step bench reads each code at the end of its slot, not against the steady state, and
  only on the fifteen transitions of its sequence.
- The untrimmed sweep is not run on the mismatch samples, where no row reads it. `make trim
  DIE=mcN` prints it for one die.
- The model is fitted for small signal at 10 GHz and its compression from a DC transfer. It has
  not been compared with the transistors in a transient.
- The logic's flow stops at the routed and filled block. No GDS of it was written and no DRC was
  run on one. The slow Liberty of the timing is at 125 C, above the macro's 85 C.
- The corner crossings (doc/crossings.md) and the mismatch budget (doc/budget.md) were not run
  again on the core as now built.
