* step: function_tt and power rows. The whole macro on transistors with the logic acting: sixteen
* phase codes clocked in at 200 MHz (specification, section 5, step and crossing errors), a
* small-signal 10 GHz carrier through the bench balun, and the differential output into the
* 100 ohm next stage. The post script reads the output record and the supply currents and prints
* step_err_deg (worst phase error of the last ns of each slot) and power_mw, and the worst
* settling of the output's amplitude (to 0.1 dB) and phase (to 1 deg) of the slot's final value,
* from the clock edge that launches the code (settle_amp_ns, settle_phase_ns).
*
* Timing: the clock rises at 2.5 + 5 k ns; code n is captured at 2.5 + 5 n ns and, after the
* logic's two-clock latency, drives the VGAs in the slot from 7.5 + 5 n to 12.5 + 5 n ns, whose
* last nanosecond is measured. Code 0 is captured under reset, which holds it on the outputs
* from t = 0, so the first measured nanosecond starts 11.5 ns after the operating point (its
* phase is within 0.02 deg of its value 5 ns later).
.include circuits/arivec.spice
.include benches/parts/balun.spice
.include benches/parts/load100.spice
.include benches/parts/logic.spice
.include benches/parts/codes_step.spice

* 10 GHz carrier, 10 mV peak open-circuit through 50 ohm: -37 dBm available, small signal
VS src0 0 SIN(0 10m 10g)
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

* the logic, its clock and reset through 50 ohm with 50 ps edges; trim word at its 0 dB code 14
XLOG clk rst_n code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 vddl 0
+ wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 sel_i sel_q tq4 tq3 tq2 tq1 tq0 arivec_logic
VCLK clk0 0 PULSE(0 {vdd_logic} 2.5n 50p 50p 2.45n 5n)
RCLK clk0 clk 50
VRST rst0 0 PWL(0 0 4n 0 4.05n {vdd_logic})
RRST rst0 rst_n 50
XCODE code5 code4 code3 code2 code1 code0 codes_step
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
save v(rfop) v(rfon) vdd#branch vddl#branch
* reltol 1e-3 in the transient, where the 3 ps step then sets the time points. An abstol of
* 1 nA in place of 1 pA: the current checks of nearly off devices took a third Newton
* iteration at most time points.
option reltol=1e-3 abstol=1e-9
tran 3p 87.6n 0 3p
let vd = v(rfop) - v(rfon)
let ivdd = -vdd#branch
let ivddl = -vddl#branch
set wr_singlescale
set wr_vecnames
wrdata step.data vd ivdd ivddl
.endc
.end
