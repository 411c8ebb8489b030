* crossings: function row, at every corner. The whole macro on transistors with the logic acting:
* the crossing codes 0, 8, 40, 24, 56 clocked in at 200 MHz (specification, section 5, step and
* crossing errors): each step after the first switches both the enabled I and Q paths at large
* words (the diagonals), the hardest case for the make-before-break tail switches (review R8).
* The post script prints cross_err_deg (worst phase error of the last ns of each slot) and
* soa_warnings, ngspice's safe-operating-area warnings of the run (review R9: kept at 0; the
* model's vce_max is 1.6 V).
*
* Timing as in the step bench: code n is captured at 2.5 + 5 n ns and drives the VGAs from
* 7.5 + 5 n to 12.5 + 5 n ns.
.option warn=1 maxwarns=1000
.include circuits/arivec.spice
.include benches/parts/balun.spice
.include benches/parts/load100.spice
.include benches/parts/logic.spice
.include benches/parts/codes_crossings.spice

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
XCODE code5 code4 code3 code2 code1 code0 codes_crossings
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
save v(rfop) v(rfon)
* reltol 1e-3 in the transient, where the 3 ps step then sets the time points. An abstol of
* 1 nA in place of 1 pA: the current checks of nearly off devices took a third Newton
* iteration at most time points.
option reltol=1e-3 abstol=1e-9
tran 3p 32.6n 0 3p
let vd = v(rfop) - v(rfon)
set wr_singlescale
set wr_vecnames
wrdata crossings.data vd
.endc
.end
