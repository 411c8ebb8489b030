* bias: the mirror tree from the bench reference, the steering rails, vcm, the tail and EF sink
* gate, and the trim DAC (Q from the word, I from its complement) with its translinear offsets.
* sg13_hv devices throughout (2.5 V domain).
* No feedback amplifier and no self-biased cell: every current follows the bench's 100 uA, so no
* stability or start-up row applies (architecture, section 3, bias).
*
* Ports:
*   iref            the bench draws 100 uA out of this pin (through its own source resistance)
*   vdd vss         2.5 V analog supply, ground
*   vcm             balun centre tap: replica V_BE plus tail headroom, decoupled
*   tail_i tail_q   10 mA sinks for the I and Q VGA pairs (drains)
*   ibias_ef        gate line of the 100 uA reference, for the combiner's EF sinks
*   vcas            cascode gate line: puts a cascoded sink's lower device at the tails' V_DS
*   vhi vlo         steering rails: vhi = vdd - 0.30 V tracks vdd (review R9); vlo = vhi - 0.35 V
*   trim_h4..0 trim_hb4..0   level-shifted trim word (0/vdd) and its complement
*   btrim_i btrim_q trim-cell base lines: VT ln(I_dac/I_fix) from vhi (Q: the word, I: its
*                   complement)
.subckt bias iref vdd vss vcm tail_i tail_q ibias_ef vcas vhi vlo
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_hb4 trim_hb3 trim_hb2 trim_hb1 trim_hb0
+ btrim_i btrim_q

* ---- reference: the bench's 100 uA through a PMOS diode, turned into the NMOS reference ----
* 8 um / 1 um: |Vgs| about 1.57 V at 100 uA (dev run), long L for output resistance of the copies.
XMP0 iref iref vdd vdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMP1 ibias_ef iref vdd vdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
* NMOS reference: one 10 um / 0.5 um finger at 100 uA, 10 uA/um. Every sink is made of the same
* fingers at the same density, so it keeps saturation down to about 0.25 V (a dev run at
* 25 uA/um lost 30 % at 0.2 V). An 8 um reference against the sinks' 10 um fingers ran the
* copies 2 % low at slow_cold.
* Its drain is held at the tail sinks' V_DS by the stacked XMNK rather than at its own V_GS: as
* a plain diode at 0.95 V it made its 100x copies at 0.42 V run 10 % low (9.0 mA) and the
* emitter-follower sinks at 1.4 V run high. The gate line takes its current at XMNK's drain,
* the wide-swing mirror's reference branch.
XMN0 nref ibias_ef vss vss sg13_hv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMNK ibias_ef vcas nsw vss sg13_hv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
* a 1/100 replica of the core's tail switch (200 um / 0.45 um at 10 mA, gate at vdd), so the
* reference also loses the switch's drop, which grows when hot
XMSW nsw vdd nref vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* vcas: a copy of XMNK's V_GS over 100 uA x 5.2 kohm, so nref sits at I R less the switch's
* drop. The rppd resistor tracks vcm's 550 ohm, which sets the tail node, and XMNV's source
* shares XMNK's body effect.
XMP4 vcas iref vdd vdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMNV vcas vcas vrep vss sg13_hv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XRV vrep vss vss rppd w=2u l=39.6u

* ---- tail sinks: 100 x the reference, 10 mA each, always on (review R8) ----
XMTI tail_i ibias_ef vss vss sg13_hv_nmos w=1000u l=0.5u ng=100 ad=190p as=193p pd=1038u ps=1059u
XMTQ tail_q ibias_ef vss vss sg13_hv_nmos w=1000u l=0.5u ng=100 ad=190p as=193p pd=1038u ps=1059u

* ---- steering rails: a string from vdd, so vhi tracks vdd (review R9) ----
* The top resistor carries the 1 mA string (10 x the reference), the two trim translinear diodes'
* 2 x 225 uA and the steering bases' 80 uA: 1.53 mA through 196 ohm puts vhi 0.30 V under vdd.
* The lower one carries the 1 mA alone: 350 ohm puts vlo 0.35 V under vhi, where an idle cell
* carries exp(-350/25.8) = 1.3e-6 of an on cell at 27 C and 1e-5 at 85 C (review R1). The base
* current is a fixed drop that all conducting bases share, so it moves no weight.
* rppd: 260 ohm/sq plus about 68 ohm.um / w of heads (dev runs on this kit).
XRHI vdd vhi vss rppd w=4u l=2.75u
XRLO vhi vlo vss rppd w=4u l=4.8u
* string sink: the reference's stack at 10x, so its lower device sits at the reference's V_DS
XMSTK vlo vcas nstk vss sg13_hv_nmos w=100u l=0.5u ng=10 ad=19p as=22p pd=104u ps=124u
XMSTW nstk vdd nstr vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u
XMSTR nstr ibias_ef vss vss sg13_hv_nmos w=100u l=0.5u ng=10 ad=19p as=22p pd=104u ps=124u
* Decoupling: 2 pF each (37 um square MIM), 8 ohm at 10 GHz; the base lines have their own.
XCHI vhi vss cap_cmim w=36.5u l=36.5u
XCLO vlo vss cap_cmim w=36.5u l=36.5u

* ---- vcm: a replica V_BE plus the tail headroom ----
* 1 mA (10 x the reference) into a resistor over a diode-connected Nx = 1 npn13G2: the diode runs
* at the input pair's current density (1 mA per Nx unit), so the VGA tail node sits Vx under vcm
* less R_E's 13 mV, at every corner and temperature. Vx = 1 mA x 550 ohm = 0.55 V gives the sink
* and the tail switch their 0.45 V with margin (architecture, headroom budget).
* Source impedance about 580 ohm: the four conducting input bases (26 uA at tt, about 50 uA
* with the low beta of slow_cold) pull vcm 15 to 30 mV low, which the headroom bench sees.
* (A first cut stacked two diodes under an emitter follower: its 2.2 V node starved the PMOS
* source at tt and cannot fit under 2.375 V at -40 C.)
XMP2 vcm iref vdd vdd sg13_hv_pmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83u ps=104u
XRX vcm vb vss rppd w=2u l=3.97u
XQD vb vb vss vss npn13G2 Nx=1
* 2 pF from vcm to vss: under 10 ohm at 8 GHz, the balun centre tap's RF ground.
XCCM vcm vss cap_cmim w=36.5u l=36.5u

*---- trim ---------------------------------------------------------------------
* V(btrim) - vhi = VT ln(I_dac/I_fix), so a trim cell of Nx 12 on each steering node carries
* T = 12 I_dac/I_fix units against the word's 31 and its path gain is 31/(31 + T). With
* Iu = 5 uA and I_fix = 45 Iu:
*   Q side  I_dac = (5 + w) Iu        T_Q = 12 (5 + w)/45, 1.3 at word 0, 9.6 at word 31
*   I side  I_dac = (3 + 31 - w) Iu   T_I = 12 (34 - w)/45, 9.1 at word 0, 0.8 at word 31
* The Q/I ratio (31 + T_I)/(31 + T_Q) of two mirrored hyperbolas is nearly straight in dB:
* 0.128 to 0.130 dB a step, crossing 0 dB at word 14.5. A Q-only cell against a fixed I cell
* gave steps 1.5 x larger at one end than the other.
* The pedestals keep every translinear device above a few uA, where the law compressed.
* DAC reference: 40 uA (0.4 x the reference, PMOS copy) into a long-L diode; units are 1 um fingers.
XMP3 vdac iref vdd vdd sg13_hv_pmos w=3.2u l=1u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
XMND vdac vdac vss vss sg13_hv_nmos w=8u l=2u ng=8 ad=1.52p as=1.82p pd=11u ps=13.6u

* Q side: the DAC sinks from the PMOS diode MPD; MPO copies I_dac into btrim_q through QBQ.
* Each unit current is steered (make-or-dump) to MPD or to vdd, so its sink never leaves saturation.
XTRQ vdq trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_hb4 trim_hb3 trim_hb2 trim_hb1 trim_hb0
+ vdac vdd vss trim_dac
* PMOS mirror 120 um / 1 um: V_DS,sat about 0.2 V at the full 185 uA, so the copy stays saturated
* with btrim 0.33 V under vdd (a first cut at 20 um ran in triode above word 14 and compressed
* the trim law: 0.03 dB steps at the top words).
XMPD vdq vdq vdd vdd sg13_hv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=125u ps=145u
XMPO btrim_q vdq vdd vdd sg13_hv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=125u ps=145u
XQBQ btrim_q eq vss tl_diode
XQAQ vhi eq vss tl_diode
* eq sinks I_fix plus a second copy of I_dac, so QAQ carries I_fix whatever the word
XMFQ eq vdac vss vss sg13_hv_nmos w=45u l=2u ng=45 ad=8.6p as=8.9p pd=62.2u ps=64.6u
* Q pedestal: 5 units under the word in both copies (into MPD, and at eq)
XMPDA vdq vdac vss vss sg13_hv_nmos w=5u l=2u ng=5 ad=0.96p as=1.26p pd=7.0u ps=9.6u
XMPDB eq vdac vss vss sg13_hv_nmos w=5u l=2u ng=5 ad=0.96p as=1.26p pd=7.0u ps=9.6u
XTRQ2 eq trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_hb4 trim_hb3 trim_hb2 trim_hb1 trim_hb0
+ vdac vdd vss trim_dac

* I side: the same cell from the complement word (the h and hb lines swapped), 31 - w units,
* plus a 3-unit pedestal.
XTRI vdi trim_hb4 trim_hb3 trim_hb2 trim_hb1 trim_hb0 trim_h4 trim_h3 trim_h2 trim_h1 trim_h0
+ vdac vdd vss trim_dac
XMPDC vdi vdac vss vss sg13_hv_nmos w=3u l=2u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
XMPDI vdi vdi vdd vdd sg13_hv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=125u ps=145u
XMPOI btrim_i vdi vdd vdd sg13_hv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=125u ps=145u
XQBI btrim_i ei vss tl_diode
XQAI vhi ei vss tl_diode
XMFI ei vdac vss vss sg13_hv_nmos w=45u l=2u ng=45 ad=8.6p as=8.9p pd=62.2u ps=64.6u
XMPDD ei vdac vss vss sg13_hv_nmos w=3u l=2u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
XTRI2 ei trim_hb4 trim_hb3 trim_hb2 trim_hb1 trim_hb0 trim_h4 trim_h3 trim_h2 trim_h1 trim_h0
+ vdac vdd vss trim_dac
* Trim line decoupling: 2 pF each (37 um square MIM), 8 ohm at 10 GHz: the trim cells are
* common-base devices like the steering cells, and their bases want as good an AC ground. The
* capacitors go to vhi, not vss, so btrim - vhi, which sets the trim cell's share, holds when a
* code change pulls vhi down 40 mV and it recovers over about 1 ns. To vss, the line lagged vhi
* (QBQ charges it with I_dac alone) and the gain moved 0.14 to 0.35 dB over the last 2 ns of
* a 5 ns code slot (step bench at tt). (The trimsweep bench at tt gave the same steps, 0.157
* to 0.073 dB, with 0.5 pF and with 2 pF on the Q-only first cut: the decoupling was not what
* compressed that law.)
XCTI btrim_i vhi cap_cmim w=36.5u l=36.5u
XCTQ btrim_q vhi cap_cmim w=36.5u l=36.5u
.ends bias

* ---------------------------------------------------------------------------------------------
* trim_dac: five binary unit sinks (1, 2, 4, 8, 16 fingers of 1 um / 2 um, 5 uA each from the
* 40 uA, 8-finger reference), each steered by its bit to out (bit set) or to vdd (bit clear).
.subckt trim_dac out h4 h3 h2 h1 h0 hb4 hb3 hb2 hb1 hb0 vref vdd vss
XMU0 s0 vref vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMU1 s1 vref vss vss sg13_hv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMU2 s2 vref vss vss sg13_hv_nmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XMU3 s3 vref vss vss sg13_hv_nmos w=8u l=2u ng=8 ad=1.52p as=1.82p pd=11u ps=13.6u
XMU4 s4 vref vss vss sg13_hv_nmos w=16u l=2u ng=16 ad=3.04p as=3.34p pd=22.1u ps=24.7u
* steering switches: 2 um / 0.45 um, a few mV at 80 uA with Vgs = vdd
XMS0 out h0 s0 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS1 out h1 s1 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS2 out h2 s2 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS3 out h3 s3 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS4 out h4 s4 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD0 vdd hb0 s0 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD1 vdd hb1 s1 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD2 vdd hb2 s2 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD3 vdd hb3 s3 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD4 vdd hb4 s4 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends trim_dac

*******************************************************************************
* tl_diode  Translinear diode of eight degenerated Nx = 1 devices
*******************************************************************************
* The kit draws a 10 % area error per instance whatever its Nx. The trim span follows the area
* ratio of each translinear pair, so each side is eight instances: 3.5 % instead of 10 %.
* Eight instances run at a fifth of the steering devices' current density, so they lose less
* to their emitter resistance than the core does, and the trim steps grew 1.15 x (1.37 x at
* -40 C) at the ends of the word. 200 ohm in each emitter puts the lost voltage back.
.subckt tl_diode a e vss
XQ1  a   a  x1  vss  npn13G2  Nx=1
XR1  x1  e  vss  rppd     w=2u  l=1.28u   $ 200 ohm
XQ2  a   a  x2  vss  npn13G2  Nx=1
XR2  x2  e  vss  rppd     w=2u  l=1.28u   $ 200 ohm
XQ3  a   a  x3  vss  npn13G2  Nx=1
XR3  x3  e  vss  rppd     w=2u  l=1.28u   $ 200 ohm
XQ4  a   a  x4  vss  npn13G2  Nx=1
XR4  x4  e  vss  rppd     w=2u  l=1.28u   $ 200 ohm
XQ5  a   a  x5  vss  npn13G2  Nx=1
XR5  x5  e  vss  rppd     w=2u  l=1.28u   $ 200 ohm
XQ6  a   a  x6  vss  npn13G2  Nx=1
XR6  x6  e  vss  rppd     w=2u  l=1.28u   $ 200 ohm
XQ7  a   a  x7  vss  npn13G2  Nx=1
XR7  x7  e  vss  rppd     w=2u  l=1.28u   $ 200 ohm
XQ8  a   a  x8  vss  npn13G2  Nx=1
XR8  x8  e  vss  rppd     w=2u  l=1.28u   $ 200 ohm
.ends tl_diode
