* ip1db: ip1db row. Input 1 dB compression at 10 GHz in state 0 (code 0: I+ at word 31, Q word 0,
* trim word 14), from a transient over stepped available input power (specification, section 5,
* IP1dB). The whole macro on transistors; the bench balun in front and the 100 ohm next stage
* behind, as in benches/step.spice.
*
* State 0 is held by static logic levels: no logic acts during the run, so the 17 logic inputs
* of the macro are DC sources at 0 or vdd_logic through 50 ohm (wi = 31, wq = 0, sel_i = sel_q
* = 0, tq = 14), as the logic's outputs sit after reset.
*
* The source: a 10 GHz sine whose open-circuit peak amplitude Vs follows the available power
* P = Vs^2 / (8 x 50 ohm) set by the PWL pdbm (in dBm), through 50 ohm. 18 steps: -30 and
* -28 dBm, the small-signal pair, then -20, -14 and -10 dBm, where the gain is flat, then -9
* to +3 dBm in 1 dB steps through the compression (-2.4 dBm at tt, -0.5 dBm at slow_hot; the
* post script refuses a record that has not compressed by 1 dB at its last step). Each step is
* held 2 ns: a 0.1 ns ramp from the previous level (one carrier period), 0.9 ns to settle, then
* the last 1 ns (ten periods), which the post script analyses.
* Settling: the balun's Q of 10 gives its envelope a 0.3 ns time constant; the slowest bias
* node that large signal moves is vcm (2 pF behind about 600 ohm, 1.2 ns), whose pull by the
* bases' rectified current shifts only the input pair's common mode, not its tail current.
* The post script refuses a step whose fundamental moves by more than 0.02 dB between the two
* halves of its analysed nanosecond. In steps of 3 ns, analysing 1 ns earlier (0.9 ns after the
* ramp, as here) moved the figure by 0.0014 dB at tt.
*   step k = 0..17 runs from 2 k to 2 (k + 1) ns; the analysed window is its last nanosecond.
.include circuits/arivec.spice
.include benches/parts/balun.spice
.include benches/parts/load100.spice

* available power in dBm, step by step (ramps of 0.1 ns between levels)
VPDBM pdbm 0 PWL(0 -30
+  2.0n -30  2.1n -28   4.0n -28  4.1n -20   6.0n -20  6.1n -14   8.0n -14  8.1n -10
+ 10.0n -10 10.1n  -9  12.0n  -9 12.1n  -8  14.0n  -8 14.1n  -7  16.0n  -7 16.1n  -6
+ 18.0n  -6 18.1n  -5  20.0n  -5 20.1n  -4  22.0n  -4 22.1n  -3  24.0n  -3 24.1n  -2
+ 26.0n  -2 26.1n  -1  28.0n  -1 28.1n   0  30.0n   0 30.1n   1  32.0n   1 32.1n   2
+ 34.0n   2 34.1n   3)
* the source's open-circuit voltage: Vs = sqrt(8 x 50 ohm x 1 mW x 10^(P/10)) times the 10 GHz
* sine (a bench source; the post script takes Vs of each step from this node's fundamental)
BS src0 0 V = sqrt(0.4 * pow(10, v(pdbm) / 10)) * sin(2 * pi * 10e9 * time)
RS src0 src 50
XBAL src rfip rfin vcm balun
XDUT rfip rfin vcm rfop rfon iref vdd vddl 0 wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0
+ sel_i sel_q tq4 tq3 tq2 tq1 tq0 arivec
XLD rfop rfon load100

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd_logic}
* bias reference: 100 uA drawn from iref, 1 Mohm of source resistance
IREF iref 0 100u
RREF iref 0 1meg

* state 0 on the logic inputs: DC levels through 50 ohm. wi = 11111, wq = 00000, signs 0,
* tq = 01110 (14, the 0 dB code).
VHI lhi 0 {vdd_logic}
RWI4 lhi wi4 50
RWI3 lhi wi3 50
RWI2 lhi wi2 50
RWI1 lhi wi1 50
RWI0 lhi wi0 50
RWQ4 0 wq4 50
RWQ3 0 wq3 50
RWQ2 0 wq2 50
RWQ1 0 wq1 50
RWQ0 0 wq0 50
RSI  0 sel_i 50
RSQ  0 sel_q 50
RTQ4 0 tq4 50
RTQ3 lhi tq3 50
RTQ2 lhi tq2 50
RTQ1 lhi tq1 50
RTQ0 0 tq0 50

* KLU: the sparse solver that suits a circuit of this size
.options klu

.control
set num_threads=1
* the output and the source's open-circuit voltage
save v(rfop) v(rfon) v(src0)
* reltol 1e-3 in the transient, where the 3 ps step then sets the time points. An abstol of
* 1 nA in place of 1 pA: the current checks of nearly off devices took a third Newton
* iteration at most time points.
option reltol=1e-3 abstol=1e-9
tran 3p 36.05n 0 3p
let vd = v(rfop) - v(rfon)
let vsrc = v(src0)
set wr_singlescale
set wr_vecnames
wrdata ip1db.data vd vsrc
.endc
.end
