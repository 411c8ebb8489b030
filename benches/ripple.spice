* ripple: supply_sideband row. The whole macro on transistors with the logic acting (200 MHz
* clock running), a small-signal 10 GHz carrier through the bench balun, the differential output
* into the 100 ohm next stage, and a 20 mVpp, 50 MHz sine on the 1.2 V logic supply. The four
* quadrant codes 0, 16, 32, 48 are clocked in and each is HELD for 30 ns (six clocks): 10 ns to
* settle, then one whole 20 ns ripple period that the post script analyses (specification,
* section 5, carrier sideband; design review R7: stepping the codes every clock would itself
* move the carrier by 50 MHz). The post script prints sideband_dbc, the worst of the four
* windows, and each window's value as a comment.
*
* Timing (the logic's two-clock latency, as in benches/step.spice): the clock rises at
* 2.5 + 5 k ns. Reset holds code 0 on the outputs from t = 0. Code 16 is put on the code lines
* at 25 ns, captured at 27.5 ns and on the logic's outputs after the edge at 32.5 ns (then about
* 0.3 ns of buffer and 1 ns of level shifter and base line); code 32 follows 30 ns later
* (lines at 55 ns, outputs at 62.5 ns) and code 48 30 ns after that (85 ns, 92.5 ns).
*   code   on the VGAs from   window (one ripple period)   settling before the window
*      0   t = 0 (reset)      12.5 to  32.5 ns             12.5 ns
*     16   32.5 ns            42.5 to  62.5 ns             10 ns
*     32   62.5 ns            72.5 to  92.5 ns             10 ns
*     48   92.5 ns           102.5 to 122.5 ns             10 ns
* Each window ends at the clock edge that launches the next code, so no code change falls
* inside it; the post script also refuses a window whose carrier envelope shows a step.
* Every window holds exactly four clock periods, so the clock's own feedthrough lands at
* 10 GHz +- 200 MHz and its multiples, orthogonal to the +-50 MHz sidebands over the window.
.include circuits/arivec.spice
.include benches/parts/balun.spice
.include benches/parts/load100.spice
.include benches/parts/logic.spice

* 10 GHz carrier, 10 mV peak open-circuit through 50 ohm: -37 dBm available, small signal
VS src0 0 SIN(0 10m 10g)
RS src0 src 50
XBAL src rfip rfin vcm balun
XDUT rfip rfin vcm rfop rfon iref vdd vddl 0 wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0
+ sel_i sel_q tq4 tq3 tq2 tq1 tq0 arivec
XLD rfop rfon load100

VDD vdd 0 {vdd}
* the ripple: 10 mV peak (20 mVpp) at 50 MHz on the corner's logic supply, from t = 0
VDDL vddl 0 SIN({vdd_logic} 10m 50meg)
* bias reference: 100 uA drawn from iref, 1 Mohm of source resistance
IREF iref 0 100u
RREF iref 0 1meg

* the logic, its clock and reset through 50 ohm with 50 ps edges; trim word at its 0 dB code 14.
* The bench's logic-level sources are steady DC levels at the corner's nominal vdd_logic: the
* ripple reaches the macro through its own vdd_logic pin and the logic's output buffers.
XLOG clk rst_n code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 vddl 0
+ wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 sel_i sel_q tq4 tq3 tq2 tq1 tq0 arivec_logic
VCLK clk0 0 PULSE(0 {vdd_logic} 2.5n 50p 50p 2.45n 5n)
RCLK clk0 clk 50
VRST rst0 0 PWL(0 0 4n 0 4.05n {vdd_logic})
RRST rst0 rst_n 50
* code lines: 0 -> 16 at 25 ns, 16 -> 32 at 55 ns, 32 -> 48 at 85 ns; only bits 5 and 4 move,
* each change 2.5 ns before its capture edge (2.5 ns of setup and of hold), 50 ps edges
VC5 c5 0 PWL(0 0 55n 0 55.05n {vdd_logic})
VC4 c4 0 PWL(0 0 25n 0 25.05n {vdd_logic} 55n {vdd_logic} 55.05n 0 85n 0 85.05n {vdd_logic})
VC3 c3 0 0
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
RC5 c5 code5 50
RC4 c4 code4 50
RC3 c3 code3 50
RC2 c2 code2 50
RC1 c1 code1 50
RC0 c0 code0 50
VT4 t4 0 0
VT3 t3 0 {vdd_logic}
VT2 t2 0 {vdd_logic}
VT1 t1 0 {vdd_logic}
VT0 t0 0 0
RT4 t4 trim4 50
RT3 t3 trim3 50
RT2 t2 trim2 50
RT1 t1 trim1 50
RT0 t0 trim0 50

* KLU: the sparse solver that suits a circuit of this size
.options klu

.control
set num_threads=1
* The logic's XSPICE bridges make ngspice cut trtol from 7 to 1, and the truncation error then
* shortens and rejects steps at each carrier peak under the 3 ps maximum step: xtrtol keeps 7.
set xtrtol=7
* the output record, and the logic supply so that the post script can check the ripple is there
save v(rfop) v(rfon) v(vddl)
* reltol 1e-3 in the transient, where the 3 ps step then sets the time points. An abstol of
* 1 nA in place of 1 pA: the current checks of nearly off devices took a third Newton
* iteration at most time points.
option reltol=1e-3 abstol=1e-9
tran 3p 122.6n 0 3p
let vd = v(rfop) - v(rfon)
let vlogic = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata ripple.data vd vlogic
.endc
.end
