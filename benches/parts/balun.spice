* balun: the input transformer (bench part, outside the IP; lumped, ideal L/K/R/C).
* 1:1.4 turns step-up from the primary (src to ground; the bench puts a 50 ohm source into src)
* to a centre-tapped secondary (inp, inn; ct takes the DC bias vcm). Q = 10 at 10 GHz in every
* winding: each winding has its series R = 2 pi 10 GHz L / 10.
*
* Winding inductances: secondary = 1.4^2 x primary = 1.646 nH, made of two halves coupled by
* k = 0.9 (a centre-tapped winding's halves share most of their flux), so each half is
* 1.646 / (2 x 1.9) = 0.433 nH. The primary couples to each half by 0.78, which is
* k = 0.78 x sqrt(2 / 1.9) = 0.80 to the whole secondary.
*
* Sizes: L_primary and the two tuning capacitors were fitted (nodal calculation on the
* loaded-PPF input impedance simulated at tt, about 90 - j75 ohm differential at 10 GHz) for the
* flattest insertion loss over 8 to 11 GHz with S11 under -12 dB. The leakage inductance
* (k = 0.8) tunes out the PPF's capacitive input; CP and CS flatten the band edges.
*
* Insertion loss into the PPF loaded by four vga_in_load parts (power into the PPF input
* against the source's available power), from ngspice runs of benches/ppf_load.spice
* (balun_il_*_db, s11_max_db):
*              8 GHz    10 GHz   11 GHz   worst S11, 8 to 11 GHz
*   tt         1.22 dB  1.03 dB  1.10 dB  -12.9 dB
*   res/cap bcs 1.21 dB 1.05 dB  1.15 dB  -13.1 dB
*   res/cap wcs 1.24 dB 1.01 dB  1.07 dB  -12.6 dB
.subckt balun src inp inn ct
* primary: 0.84 nH, R = 5.28 ohm (Q = 10 at 10 GHz)
LP  src p1 0.84n
RP  p1  0  5.28
* secondary halves: 0.433 nH each, R = 2.72 ohm (Q = 10 at 10 GHz); dots at inp and ct, so a
* current inp -> ct -> inn aids in both halves, and inp is in phase with src.
LS1 inp s1 0.433n
RS1 s1  ct 2.72
LS2 ct  s2 0.433n
RS2 s2  inn 2.72
KPS1 LP  LS1 0.78
KPS2 LP  LS2 0.78
KSS  LS1 LS2 0.9
* tuning: 150 fF across the primary, 77 fF across the secondary
CP  src 0   150f
CS  inp inn 77f
.ends balun
