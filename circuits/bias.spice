*******************************************************************************
* bias.spice  Mirror tree, steering rails, vcm and the trim DAC
*******************************************************************************
* Every current follows the bench's 100 uA through plain mirrors: there is no feedback
* amplifier and no self-biased cell.
.subckt bias iref vdd vss vcm tail_i tail_q ibias_ef vcas vhi vlo
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_hb4 trim_hb3 trim_hb2 trim_hb1 trim_hb0
+ btrim_i btrim_q

*---- reference ---------------------------------------------------------------
* The NMOS reference's drain is held at the tail sinks' V_DS by the stacked XMNK and a 1/100
* replica of the tail switch. As a plain diode at 0.95 V it made its 100x copies at 0.42 V run
* 10 % low and the follower sinks at 1.4 V run high.
XMP0  iref      iref      vdd   vdd  sg13_hv_pmos  w=8u   l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.7u  ps=16.7u   $ |Vgs| 1.57 V at 100 uA
XMP1  ibias_ef  iref      vdd   vdd  sg13_hv_pmos  w=8u   l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.7u  ps=16.7u
XMN0  nref      ibias_ef  vss   vss  sg13_hv_nmos  w=10u  l=0.5u  ng=1  ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u   $ 10 uA/um, the sinks' finger and density
XMNK  ibias_ef  vcas      nsw   vss  sg13_hv_nmos  w=10u  l=0.5u  ng=1  ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMSW  nsw       vdd       nref  vss  sg13_hv_nmos  w=2u   l=0.45u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ 1/100 of the tail switch

*---- cascode gate ------------------------------------------------------------
* vcas is XMNK's V_GS over 100 uA x 5.2 kohm. The rppd tracks vcm's 550 ohm, which sets the
* tail node.
XMP4  vcas  iref  vdd   vdd  sg13_hv_pmos  w=8u   l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.7u  ps=16.7u
XMNV  vcas  vcas  vrep  vss  sg13_hv_nmos  w=10u  l=0.5u  ng=1  ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XRV   vrep  vss   vss   rppd  w=2u  l=39.6u

*---- tail sinks --------------------------------------------------------------
XMTI  tail_i  ibias_ef  vss  vss  sg13_hv_nmos  w=1000u  l=0.5u  ng=100  ad=190p  as=193p  pd=1038u  ps=1059u  $ 100x, 10 mA, always on
XMTQ  tail_q  ibias_ef  vss  vss  sg13_hv_nmos  w=1000u  l=0.5u  ng=100  ad=190p  as=193p  pd=1038u  ps=1059u

*---- steering rails ----------------------------------------------------------
* A string from vdd, so vhi tracks vdd. The top resistor carries the 1 mA string, the trim
* diodes' 2 x 225 uA and the steering bases' 80 uA. The lower one carries the string alone, and
* its 0.35 V leaves an idle cell 1.3e-6 of an on cell at 27 C and 1e-5 at 85 C.
XRHI   vdd   vhi    vss   rppd  w=4u  l=2.75u   $ 196 ohm: vhi 0.30 V under vdd
XRLO   vhi   vlo    vss   rppd  w=4u  l=4.8u    $ 350 ohm: vlo 0.35 V under vhi
XMSTK  vlo   vcas   nstk  vss   sg13_hv_nmos  w=100u  l=0.5u   ng=10  ad=19p   as=22p   pd=104u   ps=124u    $ 10x the reference stack
XMSTW  nstk  vdd    nstr  vss   sg13_hv_nmos  w=20u   l=0.45u  ng=2   ad=3.8p  as=6.8p  pd=20.8u  ps=41.4u
XMSTR  nstr  ibias_ef  vss  vss  sg13_hv_nmos  w=100u  l=0.5u   ng=10  ad=19p   as=22p   pd=104u   ps=124u
XCHI   vhi   vss    cap_cmim  w=36.5u  l=36.5u  $ 2 pF, 8 ohm at 10 GHz
XCLO   vlo   vss    cap_cmim  w=36.5u  l=36.5u

*---- vcm ---------------------------------------------------------------------
* A diode at the input pair's current density (1 mA per Nx unit) under 1 mA x 550 ohm, so the
* tail node sits 0.55 V above ground less R_E's 13 mV at every corner. The four conducting
* bases pull vcm 15 to 30 mV low through its 580 ohm.
XMP2  vcm  iref  vdd  vdd  sg13_hv_pmos  w=80u  l=1u  ng=8  ad=15.2p  as=18.2p  pd=83u  ps=104u   $ 10x, 1 mA
XRX   vcm  vb    vss  rppd  w=2u  l=3.97u
XQD   vb   vb    vss  vss   npn13G2  Nx=1  selft=0  dtemp=9.6   $ its own rise at 1 mA, tt
XCCM  vcm  vss   cap_cmim  w=36.5u  l=36.5u   $ balun centre tap's RF ground

*---- trim --------------------------------------------------------------------
* V(btrim) - vhi = VT ln(I_dac/I_fix), so a trim cell of Nx 12 carries T = 12 I_dac/I_fix units
* against the word's 31, and its path gain is 31/(31 + T). With Iu = 5 uA and I_fix = 47 Iu:
*   Q side  I_dac = (5 + w) Iu        T_Q = 12 (5 + w)/47
*   I side  I_dac = (3 + 31 - w) Iu   T_I = 12 (34 - w)/47
* The Q/I ratio of the two mirrored hyperbolas is nearly straight in dB: 0.123 to 0.125 dB a
* step, with equal cells at word 14.5. I_fix of 47 units in place of 45 keeps a mismatch
* sample's largest step under 0.15 dB. The drawn PPF leaves the typical die 0.3 dB Q-high and
* the slow corners 0.1 dB Q-low, so the corners' zero words, 13 to 17, sit about mid-range and
* the reset word is the typical die's 17. The pedestals also keep every translinear device above
* a few uA. The step stays coarser than 0.1 dB, because 31 steps of 0.1 dB span 3.1 dB and
* 1.5 dB either side of zero words 0.44 dB apart needs about 3.44 dB.
XMP3  vdac  iref  vdd  vdd  sg13_hv_pmos  w=3.2u  l=1u  ng=1  ad=1.09p  as=1.09p  pd=7.08u  ps=7.08u   $ 40 uA DAC reference
XMND  vdac  vdac  vss  vss  sg13_hv_nmos  w=16u   l=4u  ng=8  ad=3.04p  as=3.64p  pd=22u    ps=27.2u

* Q side
* Each unit is steered to MPD or to vdd, so its sink never leaves saturation. MPO copies I_dac
* into btrim_q, and eq sinks I_fix plus a second copy of I_dac, so QAQ carries I_fix whatever
* the word.
XTRQ   vdq  trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_hb4 trim_hb3 trim_hb2 trim_hb1 trim_hb0
+ vdac vdd vss trim_dac
XMPD   vdq      vdq   vdd  vdd  sg13_hv_pmos  w=120u  l=1u  ng=12  ad=22.8p  as=25.8p  pd=125u   ps=145u   $ V_DS,sat 0.2 V at 185 uA
XMPO   btrim_q  vdq   vdd  vdd  sg13_hv_pmos  w=120u  l=1u  ng=12  ad=22.8p  as=25.8p  pd=125u   ps=145u
XQBQ   btrim_q  eq    vss  tl_diode
XQAQ   vhi      eq    vss  tl_diode
XMFQ   eq       vdac  vss  vss  sg13_hv_nmos  w=94u   l=4u  ng=47  ad=18.0p  as=18.6p  pd=129.9u  ps=134.9u  $ I_fix, 47 units
XMPDA  vdq      vdac  vss  vss  sg13_hv_nmos  w=10u   l=4u  ng=5   ad=1.92p  as=2.52p  pd=14.0u   ps=19.2u   $ 5-unit pedestal
XMPDB  eq       vdac  vss  vss  sg13_hv_nmos  w=10u   l=4u  ng=5   ad=1.92p  as=2.52p  pd=14.0u   ps=19.2u
XTRQ2  eq   trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_hb4 trim_hb3 trim_hb2 trim_hb1 trim_hb0
+ vdac vdd vss trim_dac

* I side, from the complement word
XTRI   vdi  trim_hb4 trim_hb3 trim_hb2 trim_hb1 trim_hb0 trim_h4 trim_h3 trim_h2 trim_h1 trim_h0
+ vdac vdd vss trim_dac
XMPDC  vdi      vdac  vss  vss  sg13_hv_nmos  w=6u    l=4u  ng=3   ad=1.44p  as=1.44p  pd=10.88u  ps=10.88u  $ 3-unit pedestal
XMPDI  vdi      vdi   vdd  vdd  sg13_hv_pmos  w=120u  l=1u  ng=12  ad=22.8p  as=25.8p  pd=125u   ps=145u
XMPOI  btrim_i  vdi   vdd  vdd  sg13_hv_pmos  w=120u  l=1u  ng=12  ad=22.8p  as=25.8p  pd=125u   ps=145u
XQBI   btrim_i  ei    vss  tl_diode
XQAI   vhi      ei    vss  tl_diode
XMFI   ei       vdac  vss  vss  sg13_hv_nmos  w=94u   l=4u  ng=47  ad=18.0p  as=18.6p  pd=129.9u  ps=134.9u
XMPDD  ei       vdac  vss  vss  sg13_hv_nmos  w=6u    l=4u  ng=3   ad=1.44p  as=1.44p  pd=10.88u  ps=10.88u
XTRI2  ei   trim_hb4 trim_hb3 trim_hb2 trim_hb1 trim_hb0 trim_h4 trim_h3 trim_h2 trim_h1 trim_h0
+ vdac vdd vss trim_dac

* trim-line decoupling
* To vhi, not vss, so btrim - vhi holds when a code change pulls vhi down and it recovers over
* about 1 ns. To vss, the lines lagged vhi and the gain moved 0.14 to 0.35 dB late in a slot.
XCTI  btrim_i  vhi  cap_cmim  w=36.5u  l=36.5u   $ 2 pF, 8 ohm at 10 GHz
XCTQ  btrim_q  vhi  cap_cmim  w=36.5u  l=36.5u
.ends bias

*******************************************************************************
* trim_dac  Five binary unit sinks, each steered by its bit
*******************************************************************************
.subckt trim_dac out h4 h3 h2 h1 h0 hb4 hb3 hb2 hb1 hb0 vref vdd vss

*---- unit sinks --------------------------------------------------------------
* 2 x 4 um a unit: at 1 x 2 um the units' own mismatch put 0.02 to 0.03 dB of DNL on the trim
* steps of a mismatch sample, at the LSB and at bit 3.
XMU0  s0  vref  vss  vss  sg13_hv_nmos  w=2u   l=4u  ng=1   ad=0.68p  as=0.68p  pd=5.36u   ps=5.36u   $ 5 uA a finger
XMU1  s1  vref  vss  vss  sg13_hv_nmos  w=4u   l=4u  ng=2   ad=0.76p  as=1.36p  pd=5.52u   ps=10.72u
XMU2  s2  vref  vss  vss  sg13_hv_nmos  w=8u   l=4u  ng=4   ad=1.52p  as=2.12p  pd=11.04u  ps=16.24u
XMU3  s3  vref  vss  vss  sg13_hv_nmos  w=16u  l=4u  ng=8   ad=3.04p  as=3.64p  pd=22u     ps=27.2u
XMU4  s4  vref  vss  vss  sg13_hv_nmos  w=32u  l=4u  ng=16  ad=6.08p  as=6.68p  pd=44.2u   ps=49.4u

*---- steering switches -------------------------------------------------------
XMS0  out  h0   s0  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ a few mV at 80 uA
XMS1  out  h1   s1  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMS2  out  h2   s2  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMS3  out  h3   s3  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMS4  out  h4   s4  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMD0  vdd  hb0  s0  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMD1  vdd  hb1  s1  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMD2  vdd  hb2  s2  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMD3  vdd  hb3  s3  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMD4  vdd  hb4  s4  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
.ends trim_dac

*******************************************************************************
* tl_diode  Translinear diode of eight degenerated Nx = 1 devices
*******************************************************************************
* The kit draws a 10 % area error per instance whatever its Nx, and the trim span follows the
* area ratio of each translinear pair, so each side is eight instances (3.5 %). At a fifth of
* the steering devices' current density they lose less to their emitter resistance than the
* core does, and the trim steps grew 1.15x at the ends of the word. 200 ohm in each emitter
* puts the lost voltage back. Their own rise is under 0.3 K, so they run at ambient.
.subckt tl_diode a e vss
XQ1  a   a  x1  vss  npn13G2  Nx=1  selft=0
XR1  x1  e  vss  rppd     w=2u  l=1.28u   $ 200 ohm
XQ2  a   a  x2  vss  npn13G2  Nx=1  selft=0
XR2  x2  e  vss  rppd     w=2u  l=1.28u
XQ3  a   a  x3  vss  npn13G2  Nx=1  selft=0
XR3  x3  e  vss  rppd     w=2u  l=1.28u
XQ4  a   a  x4  vss  npn13G2  Nx=1  selft=0
XR4  x4  e  vss  rppd     w=2u  l=1.28u
XQ5  a   a  x5  vss  npn13G2  Nx=1  selft=0
XR5  x5  e  vss  rppd     w=2u  l=1.28u
XQ6  a   a  x6  vss  npn13G2  Nx=1  selft=0
XR6  x6  e  vss  rppd     w=2u  l=1.28u
XQ7  a   a  x7  vss  npn13G2  Nx=1  selft=0
XR7  x7  e  vss  rppd     w=2u  l=1.28u
XQ8  a   a  x8  vss  npn13G2  Nx=1  selft=0
XR8  x8  e  vss  rppd     w=2u  l=1.28u
.ends tl_diode
