*******************************************************************************
* level_shifter.spice  One bit from 1.2 V logic to 2.5 V
*******************************************************************************
* A thin-oxide inverter on vdd_logic makes ab, two hv NMOS pull-downs driven by a and ab flip a
* cross-coupled hv PMOS latch, and one hv inverter on each latch node makes y = a and yb = not a
* for the base drivers' gates. Settled, it draws leakage only.
*
* A pull-down driven with 1.08 V (ss, -40 C) must overcome a latch PMOS driven with the full
* 2.375 V: 32 um of NMOS against 4 um of PMOS gives 2.3 times the current at slow_cold and
* 4.7 times at fast_cold.
*
* On a rising edge y rises before yb falls, and on a falling edge yb rises before y falls. In a
* base driver the switch that turns off therefore always moves before the one that turns on.
.subckt level_shifter a vdd_logic vdd vss y yb

*---- input inverter ----------------------------------------------------------
XMNI   ab  a   vss        vss        sg13_lv_nmos  w=3u   l=0.13u  ng=2  ad=0.57p  pd=3.76u   as=1.02p  ps=7.36u
XMPI   ab  a   vdd_logic  vdd_logic  sg13_lv_pmos  w=6u   l=0.13u  ng=2  ad=1.14p  pd=6.76u   as=2.04p  ps=13.36u

*---- pull-downs --------------------------------------------------------------
XMN1   x   a   vss        vss        sg13_hv_nmos  w=32u  l=0.45u  ng=8  ad=6.08p  pd=35.04u  as=7.28p  ps=43.64u   $ most current per um at 1.08 V
XMN2   xb  ab  vss        vss        sg13_hv_nmos  w=32u  l=0.45u  ng=8  ad=6.08p  pd=35.04u  as=7.28p  ps=43.64u

*---- latch -------------------------------------------------------------------
XMP1   x   xb  vdd        vdd        sg13_hv_pmos  w=4u   l=0.4u   ng=2  ad=0.76p  pd=4.76u   as=1.36p  ps=9.36u    $ 40 / 5 um gained 6 % for 25 % more input load
XMP2   xb  x   vdd        vdd        sg13_hv_pmos  w=4u   l=0.4u   ng=2  ad=0.76p  pd=4.76u   as=1.36p  ps=9.36u

*---- output inverters --------------------------------------------------------
* Equal NMOS and PMOS widths put the threshold near 1 V, so each output starts early on its
* latch node's slow rising edge. A 16 um PMOS was 0.1 ns slower on the make edges.
XMNY   y   x   vss        vss        sg13_hv_nmos  w=8u   l=0.45u  ng=4  ad=1.52p  pd=9.52u   as=2.12p  ps=14.12u
XMPY   y   x   vdd        vdd        sg13_hv_pmos  w=8u   l=0.4u   ng=4  ad=1.52p  pd=9.52u   as=2.12p  ps=14.12u
XMNYB  yb  xb  vss        vss        sg13_hv_nmos  w=8u   l=0.45u  ng=4  ad=1.52p  pd=9.52u   as=2.12p  ps=14.12u
XMPYB  yb  xb  vdd        vdd        sg13_hv_pmos  w=8u   l=0.4u   ng=4  ad=1.52p  pd=9.52u   as=2.12p  ps=14.12u
.ends level_shifter
