* vga_core: the four vector-sum VGAs (I+, I-, Q+, Q-) with their 5-bit current-steering cells,
* their trim cells and the tail selectors. This is the block that is drawn.
*
* Technique (architecture, section 1): constant-load current steering with a ratio trim. Each VGA is
* an emitter-degenerated npn13G2 pair at a fixed 10 mA tail (5 mA a side); the 5-bit word only moves
* its collector current between the summing node (out devices) and a dump to vdd, so neither the
* PPF's load nor the VGA's phase moves with the word. Every steering cell is an out/dump pair whose
* bases are driven as complements between the same two rails (vhi, vlo), so the conducting devices
* of a side all sit at vhi and the current divides by emitter area alone: w/31 (design review R1).
* The trim cell is a third dump on each steering node whose base sits VT*ln(I_dac/I_fix) from vhi
* (bias block), so its share of the current is proportional to the trim DAC word: a pure current
* ratio that leaves the transconductor, its input capacitance and its phase alone (review R5).
*
* I+ and I- hang on the same PPF nodes (I- with its bases crossed, which inverts its output) and
* share the I tail, which a make-before-break pair of sg13_hv switches gives to one of them; the
* Q pair likewise. Each PPF node therefore always sees one biased and one idle base.
*
* Self-heating: every HBT here runs with selft=0. With the kit's thermal network on, ngspice's
* operating point stalls on the idle VGA (zero current) and takes seconds a state (a dev run of the
* 32 words: 177 s with 6 unconverged states, against 4.9 s and none with selft=0). The thermal
* pole is in the kHz range, so the RF figures are unaffected; what is lost is the input pair's
* static temperature rise (about 5 mW x 3.3 kK/W = 17 K), which lowers its V_BE by about 30 mV
* and so only adds headroom.
*
* Ports:
*   ip in qp qn        PPF outputs (VGA bases, DC at vcm through the PPF resistors)
*   outp outn          summing nodes (to the combiner's load resistors and emitter followers)
*   vdd vss            2.5 V analog supply, ground/substrate
*   tail_i tail_q      the bias block's 10 mA sinks (drains)
*   sel_i sel_ib       I sign: sel_i high gives the tail to I-, sel_ib high to I+ (0/vdd levels)
*   sel_q sel_qb       Q sign: likewise for Q- and Q+
*   bon_i4..0          out-device base lines of the I word (vhi = bit set, vlo = bit clear)
*   boff_i4..0         dump-device base lines of the I word (complements of bon_i)
*   bon_q4..0 boff_q4..0  the same for the Q word
*   btrim_i btrim_q    trim-cell base lines (bias block; Q from the trim word, I from its complement)
.subckt vga_core ip in qp qn outp outn vdd vss tail_i tail_q sel_i sel_ib sel_q sel_qb
+ bon_i4 bon_i3 bon_i2 bon_i1 bon_i0 boff_i4 boff_i3 boff_i2 boff_i1 boff_i0
+ bon_q4 bon_q3 bon_q2 bon_q1 bon_q0 boff_q4 boff_q3 boff_q2 boff_q1 boff_q0
+ btrim_i btrim_q

* ---- the four VGAs ----
* I+ : bases ip/in straight.   I- : bases crossed, so its output current is inverted.
XVIP ip in tip outp outn vdd vss bon_i4 bon_i3 bon_i2 bon_i1 bon_i0
+ boff_i4 boff_i3 boff_i2 boff_i1 boff_i0 btrim_i vga
XVIM in ip tim outp outn vdd vss bon_i4 bon_i3 bon_i2 bon_i1 bon_i0
+ boff_i4 boff_i3 boff_i2 boff_i1 boff_i0 btrim_i vga
XVQP qp qn tqp outp outn vdd vss bon_q4 bon_q3 bon_q2 bon_q1 bon_q0
+ boff_q4 boff_q3 boff_q2 boff_q1 boff_q0 btrim_q vga
XVQM qn qp tqm outp outn vdd vss bon_q4 bon_q3 bon_q2 bon_q1 bon_q0
+ boff_q4 boff_q3 boff_q2 boff_q1 boff_q0 btrim_q vga

* ---- tail selectors ----
* 10 mA through a thick-oxide switch at Vgs = vdd: 200 um / 0.45 um drops about 80 mV (of the
* 0.45 V that the sink and switch share at slow_cold, architecture headroom budget). Twenty
* fingers of 10 um keep the gate resistance low so the switch turns in the selector's own RC
* (under 1 ns, review R8). Junction areas for 16 fingers: drain and source strips 0.38 um wide.
XMSIP tip sel_ib tail_i vss sg13_hv_nmos w=200u l=0.45u ng=20
+ ad=38p as=41p pd=208u ps=228u
XMSIM tim sel_i tail_i vss sg13_hv_nmos w=200u l=0.45u ng=20
+ ad=38p as=41p pd=208u ps=228u
XMSQP tqp sel_qb tail_q vss sg13_hv_nmos w=200u l=0.45u ng=20
+ ad=38p as=41p pd=208u ps=228u
XMSQM tqm sel_q tail_q vss sg13_hv_nmos w=200u l=0.45u ng=20
+ ad=38p as=41p pd=208u ps=228u

* ---- estimated wire loads (schematic only; the drawn block's extraction replaces them) ----
* Summing nodes: a 24-collector bus across the four VGAs, about 150 um of Metal3 plus the combiner
* stub, about 30 fF a side.
XCWOP outp vss cparasitic c=30f
XCWON outn vss cparasitic c=30f
* (The PPF output nets' wire loads are estimated in the PPF block, which owns those nets.)
.ends vga_core

* ---------------------------------------------------------------------------------------------
* vga: one emitter-degenerated cascode VGA; the steering cells form the cascode.
.subckt vga bp bm t outp outn vdd vss b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 bt
* Input pair, Nx = 5 at 5 mA a side: 1 mA per Nx unit, under ikf (11 mA at Nx = 5) and near the
* peak-fT density. Internal emitter resistance 7.13 ohm x 4/Nx = 5.7 ohm. (The plan's 4 mA with
* Nx = 4 left S21 of code 0 at -8.7 dB at slow_hot in the first cut's gain bench; see
* docs/failures.md.)
XQ1 sp bp e1 vss npn13G2 Nx=5 selft=0
XQ2 sn bm e2 vss npn13G2 Nx=5 selft=0
* External degeneration 3.2 ohm (rsil 10 um x 3.34 um: 2.34 ohm of body and 0.45 ohm per head;
* 10 um wide so 5 mA is 0.5 mA per um of width; a 6 um first cut drew the resistor model's
* current-density warning). With re 5.7
* and r_e 5.2 ohm the emitter sees 14.1 ohm: gm x R_E about 1.7, the linearity that IP1dB needs
* (architecture, IP1dB budget). rsil rather than rppd: 3 ohm of rppd is a fraction of a square,
* dominated by its contact heads.
XRE1 e1 t vss rsil w=10u l=3.34u
XRE2 e2 t vss rsil w=10u l=3.34u
* One steering set on each collector.
XSP sp outp vdd vss b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 bt vga_steer
XSN sn outn vdd vss b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 bt vga_steer
* Steering node wire: the emitters of 14 devices on one short strap, about 5 fF.
XCWSP sp vss cparasitic c=5f
XCWSN sn vss cparasitic c=5f
.ends vga

* ---------------------------------------------------------------------------------------------
* vga_steer: the five binary steering cells and the trim cell of one VGA side (one steering node s).
* Current divides by area x exp(VB/VT) over every device on s; the conducting ones all sit at vhi,
* so a cell's share is its Nx over the total: Nx 1, 2, 4, 8 and 16 (16 as two Nx = 8 devices,
* since the model stops at Nx = 10; separate instances so each draws its own mismatch). At full
* word the out devices carry 5 mA over Nx 31: 160 uA per unit, well inside ikf.
.subckt vga_steer s out vdd vss b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 bt
* out devices: collectors on the summing node
XQO0  out b0 s vss npn13G2 Nx=1 selft=0
XQO1  out b1 s vss npn13G2 Nx=2 selft=0
XQO2  out b2 s vss npn13G2 Nx=4 selft=0
XQO3  out b3 s vss npn13G2 Nx=8 selft=0
XQO4A out b4 s vss npn13G2 Nx=8 selft=0
XQO4B out b4 s vss npn13G2 Nx=8 selft=0
* dump devices: the same areas, collectors to vdd (V_CE about 1.25 V at fast_cold, under the
* model's 1.6 V, because vhi tracks vdd: review R9)
XQD0  vdd d0 s vss npn13G2 Nx=1 selft=0
XQD1  vdd d1 s vss npn13G2 Nx=2 selft=0
XQD2  vdd d2 s vss npn13G2 Nx=4 selft=0
XQD3  vdd d3 s vss npn13G2 Nx=8 selft=0
XQD4A vdd d4 s vss npn13G2 Nx=8 selft=0
XQD4B vdd d4 s vss npn13G2 Nx=8 selft=0
* trim cell: Nx 16 (two Nx = 8) dumping to vdd; at the 0 dB word 14 its base sits VT ln(20/60),
* about 28 mV, under vhi and it takes 5.3 units of 36.3 (circuits/bias.spice, trim)
XQTA  vdd bt s vss npn13G2 Nx=8 selft=0
XQTB  vdd bt s vss npn13G2 Nx=8 selft=0
.ends vga_steer
