*******************************************************************************
* combiner.spice  Summing-node loads and emitter followers
*******************************************************************************
.subckt combiner outp outn rfop rfon vdd vss ibias_ef vcas

*---- loads -------------------------------------------------------------------
* 44 ohm a side. With the summing node's 0.37 pF this is a pole near 10 GHz, common to every
* state, so it costs gain but no phase error. 40 ohm left the mean S21 0.5 dB from its limit at
* slow_hot. 48 and 56 ohm pushed the word weight error over 2 % at slow_hot: the full word
* comes out compressed against the single bits, more so as the load grows.
XRLP  vdd  outp  vss  rppd  w=13u  l=1.93u  $ 260 ohm/sq x l/w plus 5 ohm of heads
XRLN  vdd  outn  vss  rppd  w=13u  l=1.93u

*---- emitter followers -------------------------------------------------------
XQEP  vdd  outp  rfop  vss  npn13G2  Nx=10   $ 8 mA, 0.8 mA per emitter, near peak fT
XQEN  vdd  outn  rfon  vss  npn13G2  Nx=10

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
XCWSP  outp  vss  cparasitic  c=3f   $ 20 um of Metal5 from the core's spine tops
XCWSN  outn  vss  cparasitic  c=3f
.ends combiner
