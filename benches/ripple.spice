* ripple testbench: sideband from 20 mVpp at 50 MHz on the logic supply
*******************************************************************************
* ripple.spice  Logic-supply ripple with the four quadrant codes held
*******************************************************************************
* Each code is held for seven clocks, 15 ns to settle and then one whole 20 ns ripple period,
* because stepping codes every clock would itself move the carrier. Codes 16, 32 and 48 reach
* the outputs at 32.5, 67.5 and 102.5 ns, and each window ends at the edge that launches the
* next code. A window holds exactly four clocks, so the clock's feedthrough lands at
* 10 GHz +- 200 MHz, orthogonal to the +-50 MHz sidebands.

.include circuits/arivec.spice
.include benches/parts/balun.spice
.include benches/parts/load100.spice
.include benches/parts/logic.spice

*---- carrier and load --------------------------------------------------------
* 10 mV peak open circuit: -37 dBm available
VS   src0 0    SIN(0 10m 10g)
RS   src0 src  50
XBAL src  rfip rfin vcm balun
XDUT rfip rfin vcm rfop rfon iref vdd vddl 0 wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0
+ sel_i sel_q tq4 tq3 tq2 tq1 tq0 arivec
XLD rfop rfon load100

*---- supplies and reference --------------------------------------------------
VDD vdd 0 {vdd}
* 20 mVpp at 50 MHz on the logic supply from t = 0
VDDL vddl 0 SIN({vdd_logic} 10m 50meg)
IREF iref 0 100u
RREF iref 0 1meg

*---- logic, clock and codes --------------------------------------------------
* Trim word 17. The level sources sit at the nominal vdd_logic, so the ripple reaches the macro
* through its own vdd_logic pin and the logic's output buffers.
XLOG clk rst_n code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 vddl 0
+ wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 sel_i sel_q tq4 tq3 tq2 tq1 tq0 arivec_logic
VCLK clk0 0     PULSE(0 {vdd_logic} 2.5n 50p 50p 2.45n 5n)
RCLK clk0 clk   50
VRST rst0 0     PWL(0 0 4n 0 4.05n {vdd_logic})
RRST rst0 rst_n 50
* codes 16, 32 and 48 at 25, 60 and 95 ns, 2.5 ns before their capture edges. With the
* stacked base lines an LSB dump line falls to vlo with a time constant near 3 ns at slow_hot,
* so 10 ns of settling left 0.35 % of the carrier's envelope still moving in the window.
VC5 c5 0     PWL(0 0 60n 0 60.05n {vdd_logic})
VC4 c4 0     PWL(0 0 25n 0 25.05n {vdd_logic} 60n {vdd_logic} 60.05n 0 95n 0 95.05n {vdd_logic})
VC3 c3 0     0
VC2 c2 0     0
VC1 c1 0     0
VC0 c0 0     0
RC5 c5 code5 50
RC4 c4 code4 50
RC3 c3 code3 50
RC2 c2 code2 50
RC1 c1 code1 50
RC0 c0 code0 50
VT4 t4 0     {vdd_logic}
VT3 t3 0     0
VT2 t2 0     0
VT1 t1 0     0
VT0 t0 0     {vdd_logic}
RT4 t4 trim4 50
RT3 t3 trim3 50
RT2 t2 trim2 50
RT1 t1 trim1 50
RT0 t0 trim0 50

.options klu

*---- run ---------------------------------------------------------------------
.control
set num_threads=1
* The logic's XSPICE bridges cut trtol to 1, which rejects steps at the carrier peaks
set xtrtol=7
* the logic supply too, so the post script can check the ripple
save v(rfop) v(rfon) v(vddl)
* reltol 1e-3 lets the 3 ps maximum step set the time points. abstol 1 nA in place of 1 pA,
* since the current checks of nearly off devices took a third Newton iteration a point.
option reltol=1e-3 abstol=1e-9
tran 3p 137.6n 0 3p
let vd = v(rfop) - v(rfon)
let vlogic = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata ripple.data vd vlogic
.endc
.end
