*******************************************************************************
* balun.spice  Bench input transformer, 1:1.4, Q of 10
*******************************************************************************
* Lumped and ideal, outside the IP. L_primary and the tuning capacitors were fitted to the
* loaded PPF's input impedance (about 90 - j75 ohm differential at 10 GHz) for the flattest loss
* over 8 to 11 GHz with S11 under -12 dB. The secondary halves share most of their flux (k 0.9).
.subckt balun src inp inn ct

*---- primary -----------------------------------------------------------------
* Q of 10 at 10 GHz in every winding
LP src p1 0.84n
RP p1  0  5.28

*---- secondary halves --------------------------------------------------------
* 1.646 nH / (2 x 1.9) each; inp in phase with src
LS1 inp s1  0.433n
RS1 s1  ct  2.72
LS2 ct  s2  0.433n
RS2 s2  inn 2.72

*---- coupling ----------------------------------------------------------------
* 0.78 to each half is 0.80 to the whole secondary
KPS1 LP  LS1 0.78
KPS2 LP  LS2 0.78
KSS  LS1 LS2 0.9

*---- tuning ------------------------------------------------------------------
CP src 0   150f
CS inp inn 77f
.ends balun
