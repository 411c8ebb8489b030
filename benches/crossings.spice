* crossings testbench: diagonal code steps, phase error and SOA warnings
*******************************************************************************
* crossings.spice  Diagonal code steps at 200 MHz
*******************************************************************************
* Each step after the first switches the enabled I and Q paths at large words, the hardest
* case for the make-before-break tail switches. Slots as in the step bench.

.option warn=1 maxwarns=1000
.include circuits/arivec.spice
.include benches/parts/balun.spice
.include benches/parts/load100.spice
.include benches/parts/logic.spice
.include benches/parts/codes_crossings.spice

*---- carrier and load --------------------------------------------------------
* 10 mV peak open circuit: -37 dBm available
VS   src0 0    SIN(0 10m 10g)
RS   src0 src  50
XBAL src  rfip rfin vcm balun
XDUT rfip rfin vcm rfop rfon iref vdd vddl 0 wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0
+ sel_i sel_q tq4 tq3 tq2 tq1 tq0 arivec
XLD rfop rfon load100

*---- supplies and reference --------------------------------------------------
VDD  vdd  0 {vdd}
VDDL vddl 0 {vdd_logic}
IREF iref 0 100u
RREF iref 0 1meg

*---- logic, clock and codes --------------------------------------------------
* trim word at its 0 dB code 17
XLOG clk rst_n code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 vddl 0
+ wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 sel_i sel_q tq4 tq3 tq2 tq1 tq0 arivec_logic
VCLK  clk0  0     PULSE(0 {vdd_logic} 2.5n 50p 50p 2.45n 5n)
RCLK  clk0  clk   50
VRST  rst0  0     PWL(0 0 4n 0 4.05n {vdd_logic})
RRST  rst0  rst_n 50
XCODE code5 code4 code3 code2 code1 code0 codes_crossings
VT4   t4    0     {vdd_logic}
VT3   t3    0     0
VT2   t2    0     0
VT1   t1    0     0
VT0   t0    0     {vdd_logic}
RT4   t4    trim4 50
RT3   t3    trim3 50
RT2   t2    trim2 50
RT1   t1    trim1 50
RT0   t0    trim0 50

.options klu

*---- run ---------------------------------------------------------------------
.control
set num_threads=1
* The logic's XSPICE bridges cut trtol to 1, which rejects steps at the carrier peaks
set xtrtol=7
save v(rfop) v(rfon)
* reltol 1e-3 lets the 3 ps maximum step set the time points. abstol 1 nA in place of 1 pA,
* since the current checks of nearly off devices took a third Newton iteration a point.
option reltol=1e-3 abstol=1e-9
tran 3p 32.6n 0 3p
let vd = v(rfop) - v(rfon)
set wr_singlescale
set wr_vecnames
wrdata crossings.data vd
.endc
.end
