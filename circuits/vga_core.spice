*******************************************************************************
* vga_core.spice  Four steered VGAs with trim cells and tail selectors
*******************************************************************************
* Each VGA is a degenerated npn13G2 pair at a fixed tail. Its 5-bit word only moves the
* collector current between the summing node (out devices) and vdd (dump devices), so the PPF
* load and the VGA phase do not move with the word. The out and dump bases of a cell are driven
* as complements between vhi and vlo, so every conducting device of a side sits at vhi and the
* current divides by emitter area alone (w/31).
*
* The trim cell is a third dump on each steering node. Its base sits VT ln(I_dac/I_fix) from
* vhi, so it takes a share proportional to the trim DAC current and the path gain moves as a
* pure current ratio.
*
* I+ and I- hang on the same PPF nodes (I- with its bases crossed) and share one tail, which a
* make-before-break pair of switches gives to one of them. Q+ and Q- likewise.
*
* Every HBT runs with selft=0. With the thermal network on, the operating point stalls on the
* idle VGA at zero current, and ngspice's VBIC load lends a self-heating device's rise to the
* selft=0 devices loaded after it, so a deck that mixes the two depends on device order. The
* input pair's static rise goes in as dtemp instead.
.subckt vga_core ip in qp qn outp outn vdd vss tail_i tail_q sel_i sel_ib sel_q sel_qb
+ bon_i4 bon_i3 bon_i2 bon_i1 bon_i0 boff_i4 boff_i3 boff_i2 boff_i1 boff_i0
+ bon_q4 bon_q3 bon_q2 bon_q1 bon_q0 boff_q4 boff_q3 boff_q2 boff_q1 boff_q0
+ btrim_i btrim_q

*---- VGAs --------------------------------------------------------------------
* I- and Q- take their bases crossed, so their output current is inverted. The steering and
* emitter nodes come out to this level under the names that the layout labels, so a bench
* probes them alike on the schematic and on the extracted core.
XVIP  ip  in  tip  outp  outn  vdd  vss  bon_i4 bon_i3 bon_i2 bon_i1 bon_i0
+ boff_i4 boff_i3 boff_i2 boff_i1 boff_i0  btrim_i  xvip_sp xvip_sn xvip_e1 xvip_e2  vga
XVIM  in  ip  tim  outp  outn  vdd  vss  bon_i4 bon_i3 bon_i2 bon_i1 bon_i0
+ boff_i4 boff_i3 boff_i2 boff_i1 boff_i0  btrim_i  xvim_sp xvim_sn xvim_e1 xvim_e2  vga
XVQP  qp  qn  tqp  outp  outn  vdd  vss  bon_q4 bon_q3 bon_q2 bon_q1 bon_q0
+ boff_q4 boff_q3 boff_q2 boff_q1 boff_q0  btrim_q  xvqp_sp xvqp_sn xvqp_e1 xvqp_e2  vga
XVQM  qn  qp  tqm  outp  outn  vdd  vss  bon_q4 bon_q3 bon_q2 bon_q1 bon_q0
+ boff_q4 boff_q3 boff_q2 boff_q1 boff_q0  btrim_q  xvqm_sp xvqm_sn xvqm_e1 xvqm_e2  vga

*---- tail selectors ----------------------------------------------------------
* 10 mA at Vgs = vdd drops about 80 mV. Twenty 10 um fingers keep the gate resistance low, so
* the switch turns in well under 1 ns.
XMSIP  tip  sel_ib  tail_i  vss  sg13_hv_nmos  w=200u  l=0.45u  ng=20  ad=38p  as=41p  pd=208u  ps=228u
XMSIM  tim  sel_i   tail_i  vss  sg13_hv_nmos  w=200u  l=0.45u  ng=20  ad=38p  as=41p  pd=208u  ps=228u
XMSQP  tqp  sel_qb  tail_q  vss  sg13_hv_nmos  w=200u  l=0.45u  ng=20  ad=38p  as=41p  pd=208u  ps=228u
XMSQM  tqm  sel_q   tail_q  vss  sg13_hv_nmos  w=200u  l=0.45u  ng=20  ad=38p  as=41p  pd=208u  ps=228u

* keep-alive bleeds
* About 2 uA holds an idle VGA's steering nodes near 1.7 V and its emitters near 0.7 V. Left
* floating, the emitters rise to the base level, the switch's make edge kicks them, and the pair
* conducts with its collectors still near vdd, past the model's 1.6 V V_CE limit. The active
* tail gains about 1.5 uA.
XRKIP  tip  vss  vss  rhigh  w=0.5u  l=120u   $ 261 squares of 1.36 kohm: 355 kohm
XRKIM  tim  vss  vss  rhigh  w=0.5u  l=120u
XRKQP  tqp  vss  vss  rhigh  w=0.5u  l=120u
XRKQM  tqm  vss  vss  rhigh  w=0.5u  l=120u
.ends vga_core

*******************************************************************************
* vga  One degenerated VGA; its steering cells form the cascode
*******************************************************************************
.subckt vga bp bm t outp outn vdd vss b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 bt sp sn e1 e2

*---- input pair --------------------------------------------------------------
* Each side is five separate Nx = 1 devices, 1 mA each, near peak fT and under ikf. The kit
* draws a 10 % area error per instance whatever its Nx, and the internal re of one Nx = 5
* device set most of the die's I/Q imbalance; five draws average it. They also match vcm's
* replica diode, an Nx = 1 at 1 mA. dtemp is a conducting device's rise at tt with its thermal
* network on (10.2 K); the idle pair carries it too, where it only moves a leakage.
XQ1A  sp  bp  e1  vss  npn13G2  Nx=1  selft=0  dtemp=10.2
XQ1B  sp  bp  e1  vss  npn13G2  Nx=1  selft=0  dtemp=10.2
XQ1C  sp  bp  e1  vss  npn13G2  Nx=1  selft=0  dtemp=10.2
XQ1D  sp  bp  e1  vss  npn13G2  Nx=1  selft=0  dtemp=10.2
XQ1E  sp  bp  e1  vss  npn13G2  Nx=1  selft=0  dtemp=10.2
XQ2A  sn  bm  e2  vss  npn13G2  Nx=1  selft=0  dtemp=10.2
XQ2B  sn  bm  e2  vss  npn13G2  Nx=1  selft=0  dtemp=10.2
XQ2C  sn  bm  e2  vss  npn13G2  Nx=1  selft=0  dtemp=10.2
XQ2D  sn  bm  e2  vss  npn13G2  Nx=1  selft=0  dtemp=10.2
XQ2E  sn  bm  e2  vss  npn13G2  Nx=1  selft=0  dtemp=10.2

*---- degeneration ------------------------------------------------------------
* 3.2 ohm of rsil beside 5.7 ohm of internal re: gm R_E about 1.7 for IP1dB. rppd would be
* mostly contact heads at this value. 10 um wide keeps 5 mA at 0.5 mA/um.
XRE1  e1  t  vss  rsil  w=10u  l=3.34u
XRE2  e2  t  vss  rsil  w=10u  l=3.34u

*---- steering ----------------------------------------------------------------
XSP  sp  outp  vdd  vss  b4 b3 b2 b1 b0  d4 d3 d2 d1 d0  bt  vga_steer
XSN  sn  outn  vdd  vss  b4 b3 b2 b1 b0  d4 d3 d2 d1 d0  bt  vga_steer
.ends vga

*******************************************************************************
* vga_steer  Five binary steering cells and the trim cell of one side
*******************************************************************************
* Bit 4 is two Nx = 8 devices because the model stops at Nx = 10. Separate instances draw
* separate mismatch.
.subckt vga_steer s out vdd vss b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 bt

*---- out devices -------------------------------------------------------------
XQO0   out  b0  s  vss  npn13G2  Nx=1  selft=0
XQO1   out  b1  s  vss  npn13G2  Nx=2  selft=0
XQO2   out  b2  s  vss  npn13G2  Nx=4  selft=0
XQO3   out  b3  s  vss  npn13G2  Nx=8  selft=0
XQO4A  out  b4  s  vss  npn13G2  Nx=8  selft=0
XQO4B  out  b4  s  vss  npn13G2  Nx=8  selft=0

*---- dump devices ------------------------------------------------------------
* V_CE about 1.25 V at fast_cold, under the model's 1.6 V, because vhi tracks vdd.
XQD0   vdd  d0  s  vss  npn13G2  Nx=1  selft=0
XQD1   vdd  d1  s  vss  npn13G2  Nx=2  selft=0
XQD2   vdd  d2  s  vss  npn13G2  Nx=4  selft=0
XQD3   vdd  d3  s  vss  npn13G2  Nx=8  selft=0
XQD4A  vdd  d4  s  vss  npn13G2  Nx=8  selft=0
XQD4B  vdd  d4  s  vss  npn13G2  Nx=8  selft=0

*---- trim cell ---------------------------------------------------------------
* Nx 12 as four Nx = 3 instances. The kit draws a 10 % area error per instance whatever its Nx,
* and the trim span scales with this cell's area.
XQTA   vdd  bt  s  vss  npn13G2  Nx=3  selft=0
XQTB   vdd  bt  s  vss  npn13G2  Nx=3  selft=0
XQTC   vdd  bt  s  vss  npn13G2  Nx=3  selft=0
XQTD   vdd  bt  s  vss  npn13G2  Nx=3  selft=0
.ends vga_steer
