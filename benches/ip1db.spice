* ip1db testbench: input 1 dB compression of state 0 at 10 GHz
*******************************************************************************
* ip1db.spice  Stepped input power at 10 GHz, state 0
*******************************************************************************
* Step k runs from 2k to 2(k + 1) ns: a 0.1 ns ramp, 0.9 ns to settle, then the analysed last
* nanosecond. The balun's envelope settles in 0.3 ns and vcm in 1.2 ns, but vcm only moves the
* input pair's common mode, so the gain has settled by the analysed window.

.include circuits/arivec.spice
.include benches/parts/balun.spice
.include benches/parts/load100.spice

*---- source ------------------------------------------------------------------
* available power in dBm: small-signal pair, flat gain, then 1 dB steps to +3 dBm
VPDBM pdbm 0 PWL(0 -30
+  2.0n -30  2.1n -28   4.0n -28  4.1n -20   6.0n -20  6.1n -14   8.0n -14  8.1n -10
+ 10.0n -10 10.1n  -9  12.0n  -9 12.1n  -8  14.0n  -8 14.1n  -7  16.0n  -7 16.1n  -6
+ 18.0n  -6 18.1n  -5  20.0n  -5 20.1n  -4  22.0n  -4 22.1n  -3  24.0n  -3 24.1n  -2
+ 26.0n  -2 26.1n  -1  28.0n  -1 28.1n   0  30.0n   0 30.1n   1  32.0n   1 32.1n   2
+ 34.0n   2 34.1n   3)
* open-circuit voltage Vs = sqrt(8 x 50 ohm x 1 mW x 10^(P/10)), read back by the post script
BS src0 0   V = sqrt(0.4 * pow(10, v(pdbm) / 10)) * sin(2 * pi * 10e9 * time)
RS src0 src 50

*---- balun and load ----------------------------------------------------------
XBAL src rfip rfin vcm balun
XDUT rfip rfin vcm rfop rfon iref vdd vddl 0 wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0
+ sel_i sel_q tq4 tq3 tq2 tq1 tq0 arivec
XLD rfop rfon load100

*---- supplies and reference --------------------------------------------------
VDD  vdd  0 {vdd}
VDDL vddl 0 {vdd_logic}
IREF iref 0 100u
RREF iref 0 1meg

*---- state 0 -----------------------------------------------------------------
* wi 11111, wq 00000, signs 0, tq 10001 (the 0 dB code) through 50 ohm
VHI  lhi 0     {vdd_logic}
RWI4 lhi wi4   50
RWI3 lhi wi3   50
RWI2 lhi wi2   50
RWI1 lhi wi1   50
RWI0 lhi wi0   50
RWQ4 0   wq4   50
RWQ3 0   wq3   50
RWQ2 0   wq2   50
RWQ1 0   wq1   50
RWQ0 0   wq0   50
RSI  0   sel_i 50
RSQ  0   sel_q 50
RTQ4 lhi tq4   50
RTQ3 0   tq3   50
RTQ2 0   tq2   50
RTQ1 0   tq1   50
RTQ0 lhi tq0   50

.options klu

*---- run ---------------------------------------------------------------------
.control
set num_threads=1
save v(rfop) v(rfon) v(src0)
* reltol 1e-3 lets the 3 ps maximum step set the time points. abstol 1 nA in place of 1 pA,
* since the current checks of nearly off devices took a third Newton iteration a point.
option reltol=1e-3 abstol=1e-9
tran 3p 36.05n 0 3p
let vd = v(rfop) - v(rfon)
let vsrc = v(src0)
set wr_singlescale
set wr_vecnames
wrdata ip1db.data vd vsrc
.endc
.end
