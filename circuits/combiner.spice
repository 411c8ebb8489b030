*******************************************************************************
* combiner.spice  Summing-node loads and emitter followers
*******************************************************************************
.subckt combiner outp outn rfop rfon vdd vss ibias_ef vcas

*---- loads -------------------------------------------------------------------
* 30 ohm a side, shunt-peaked. The summing node carries about 0.55 pF at slow_hot (the drawn
* core's 126 fF and 124 out collectors), a pole near 6.5 GHz with the former 44 ohm load. A
* larger resistor buys gain but compresses the full word: its DC drop and the on devices'
* larger C_bc lower the node's pole as the word grows (48 ohm gave 2.2 % of word weight error
* at slow_hot). 30 ohm with 283 pH keeps the gain's sensitivity to the node capacitance at
* 10 GHz below that of 44 ohm alone and lifts the band by 1.8 to 2.3 dB.
XRLP  vdd  lp    vss  rppd  w=13u  l=1.2u   $ 29 ohm: 260 ohm/sq x l/w plus 5 ohm of heads
XRLN  vdd  ln    vss  rppd  w=13u  l=1.2u
XLP   lp   outp  vss  load_inductor          $ 1 ohm more at 10 GHz
XLN   ln   outn  vss  load_inductor

*---- emitter followers -------------------------------------------------------
* selft=0 like every HBT of the macro, with the static rise at tt (11.5 K at 8 mA) as dtemp
XQEP  vdd  outp  rfop  vss  npn13G2  Nx=10  selft=0  dtemp=11.5   $ 8 mA, 0.8 mA per emitter, near peak fT
XQEN  vdd  outn  rfon  vss  npn13G2  Nx=10  selft=0  dtemp=11.5

*---- follower sinks ----------------------------------------------------------
* The bias reference stack at 80x. The cascode and the tail-switch replica hold the lower
* device at the reference's V_DS. Uncascoded at 1.4 V they ran 8.1 to 8.7 mA.
XMEPK  rfop  vcas      kep  vss  sg13_hv_nmos  w=800u  l=0.5u   ng=80  ad=152p   as=155p   pd=830u  ps=851u
XMENK  rfon  vcas      ken  vss  sg13_hv_nmos  w=800u  l=0.5u   ng=80  ad=152p   as=155p   pd=830u  ps=851u
XMEPW  kep   vdd       sep  vss  sg13_hv_nmos  w=160u  l=0.45u  ng=16  ad=30.4p  as=33.4p  pd=166u  ps=187u
XMENW  ken   vdd       sen  vss  sg13_hv_nmos  w=160u  l=0.45u  ng=16  ad=30.4p  as=33.4p  pd=166u  ps=187u
XMEP   sep   ibias_ef  vss  vss  sg13_hv_nmos  w=800u  l=0.5u   ng=80  ad=152p   as=155p   pd=830u  ps=851u
XMEN   sen   ibias_ef  vss  vss  sg13_hv_nmos  w=800u  l=0.5u   ng=80  ad=152p   as=155p   pd=830u  ps=851u

*---- estimated wire loads ----------------------------------------------------
XCWP  rfop  vss  cparasitic  c=15f   $ 100 um to the macro pins
XCWN  rfon  vss  cparasitic  c=15f
XCWSP  outp  vss  cparasitic  c=8f   $ 55 um of Metal5 from a spine top to its inductor
XCWSN  outn  vss  cparasitic  c=8f
.ends combiner

*******************************************************************************
* load_inductor  Peaking inductor of one summing node
*******************************************************************************
* The kit's inductor2 cell: 2 turns of TopMetal2, w 6 um, s 2.1 um, d 36 um, 64 um across. The
* kit gives no simulation model for it, so the values below are estimates from the drawn
* geometry, not from a field solver. The two inductors stand 100 um apart, so their coupling is
* left out.
.subckt load_inductor a b vss
LS   a   m    283p  $ modified Wheeler expression, octagon (K1 2.25, K2 3.55), d_avg 50 um
RS   m   b    1.0   $ 0.61 ohm DC at 0.011 ohm/sq over 332 um, 1.6x for skin effect at 10 GHz
CW   a   b    2f    $ turn to turn and the TopMetal1 underpass
COA  a   sa   5f    $ half of 2.0e3 um^2 over 11 um of oxide, fringe x1.6
RSA  sa  vss  300   $ substrate under the coil
COB  b   sb   5f
RSB  sb  vss  300
.ends load_inductor
