* level_shifter: one bit from the 1.2 V logic to the 2.5 V steering domain.
*
*   a (0 / vdd_logic)  ->  y = a (0 / vdd),  yb = not a (0 / vdd)
*
* An sg13_lv inverter on vdd_logic makes ab; two sg13_hv NMOS pull-downs, driven by a and ab,
* flip a latch of cross-coupled sg13_hv PMOS; one sg13_hv inverter on each latch node makes
* y and yb for the base drivers' gates. Settled, every path from vdd or vdd_logic to vss has
* an off device: no static current but leakage.
*
* Sizing rule: a pull-down driven with 1.08 V (slow_cold: ss, -40 C) must overcome a latch
* PMOS driven with the full 2.375 V. Simulated on this kit, per um of width: the hv NMOS gives
* 30 uA at Vgs = 1.08 V (ss, -40 C; 111 uA at ff, 1.32 V), the hv PMOS 104 uA at l = 0.4 um with
* Vgs = -2.375 V (ss, -40 C; 190 uA at ff, 2.625 V). So the pull-downs are 32 um against 4 um
* PMOS: 2.3 times the current at slow_cold, 4.7 times at fast_cold.
*
* Speed: the load is an out/dump pair of base drivers of weight 16 (80 um of hv PMOS gate,
* about 0.17 pF on each output). The delay is set by the latch PMOS pulling its node up after
* the pull-down has flipped the other side, and by the 1.08 V gate drive of the pull-downs at
* the slow corners. Simulated worst delay (a to y or yb at half swing, benches/dev/
* level_shifter_tb.spice): 0.46 ns tt, 0.65 ns slow_cold, 0.77 ns slow_hot, 0.30 ns fast_cold.
* Widening the latch to 40 / 5 um gained 6 % for 25 % more input load; a three-stage output
* taper and coupling capacitors from a and ab onto the latch nodes were tried and were slower.
*
* Edge order: on a rising edge x falls first (its NMOS) and y rises, then xb rises (through
* its PMOS) and yb falls; on a falling edge yb rises first, then y falls. So in a base driver
* the switch that turns off ("break", a rising gate) always moves before the one that turns on
* ("make", a falling gate): a driver never has both switches on.
*
* Junction areas per the kit's finger layout: z1 = 0.34 um end diffusions (source), z2 =
* 0.38 um shared inner ones (the drain, for even ng).
.subckt level_shifter a vdd_logic vdd vss y yb

* input inverter on vdd_logic: thin oxide, minimum length; drives one 32 um hv gate (about
* 70 fF) in about 60 ps at 1.08 V (slow_cold).
XMNI ab a vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p pd=3.76u as=1.02p ps=7.36u
XMPI ab a vdd_logic vdd_logic sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p pd=6.76u as=2.04p ps=13.36u

* pull-downs: 32 um in 8 fingers of 4 um, l = 0.45 um (the 3.3 V NFET minimum: most current
* per um at 1.08 V of gate drive). Drains on the shared inner diffusions.
XMN1 x  a  vss vss sg13_hv_nmos w=32u l=0.45u ng=8 ad=6.08p pd=35.04u as=7.28p ps=43.64u
XMN2 xb ab vss vss sg13_hv_nmos w=32u l=0.45u ng=8 ad=6.08p pd=35.04u as=7.28p ps=43.64u

* latch: 4 um (2 fingers), l = 0.4 um (the 3.3 V PFET minimum). Pulls its node (about 60 fF
* with the output inverter) past the output's threshold in about 0.15 ns at tt; loses to the
* pull-down by 2.3 times at slow_cold (sizing rule above).
XMP1 x  xb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u
XMP2 xb x  vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u

* output inverters: y = not x, yb = not xb, one stage each (an odd count keeps the edge order
* above). NMOS 8 um and PMOS 8 um (4 fingers each): the hv NMOS gives about twice the current
* per um, so the threshold sits near 1 V and each output starts early on its latch node's slow
* rising edge; the falling ("make") output edge is the NMOS's, about 2.5 mA into 0.17 pF at tt.
* A 16 um PMOS (symmetric threshold) was 0.1 ns slower on the make edges.
XMNY y  x  vss vss sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.52p pd=9.52u as=2.12p ps=14.12u
XMPY y  x  vdd vdd sg13_hv_pmos w=8u l=0.4u ng=4 ad=1.52p pd=9.52u as=2.12p ps=14.12u
XMNYB yb xb vss vss sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.52p pd=9.52u as=2.12p ps=14.12u
XMPYB yb xb vdd vdd sg13_hv_pmos w=8u l=0.4u ng=4 ad=1.52p pd=9.52u as=2.12p ps=14.12u
.ends level_shifter
