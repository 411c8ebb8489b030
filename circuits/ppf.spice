* ppf: second-order constant-phase RC polyphase filter, differential in, I and Q out.
*
* Four-phase ladder of two stages. Stage k takes node j's input through R_k and node (j+1)'s
* input through C_k (j = 0..3, mod 4); both stages turn the same way, so both pass the
* sequence in which node 3 leads node 0 by 90 deg and notch the other at 1/(2 pi R_k C_k).
* The first stage is fed as the constant-phase type: phase 0 from inp, phase 180 from inn,
* phases 90 and 270 from the node cm, which the symmetry holds at AC ground. Each output pair is
* then in quadrature by symmetry; what the residue of the unwanted sequence leaves is a gain
* imbalance (exactly zero at each stage pole), which the Q-path trim cancels, not a phase error.
*
*   outputs  ip = node 0, in = node 2 (I);  qp = node 3, qn = node 1 (Q);  Q leads I by 90 deg.
*
* Poles: stage 1 at 6.7 GHz, stage 2 at 11.7 GHz, so 8 to 11 GHz lies between them with room
* for the +-20 % RC spread of the res/cap corners. The plan's 7.5 and 12 GHz left 0.49 dB of
* imbalance residue across the band (against 10 GHz, where the trim sets it) at res/cap bcs and
* 0.23 dB at wcs; 6.7 and 11.7 GHz balance the two at 0.36 and 0.37 dB (R6 bench, loaded, tt
* models). The capacitors come from R x C alone. The VGA bases hang on all four outputs alike:
* a shunt load divides both sequences alike and costs gain, so it is not counted as cross
* capacitance (design review R6).
*
* DC: vcm comes in at the balun centre tap and reaches the four VGA bases through R1 and R2.
* Nodes 1 and 3 hang from cm, which takes its DC from inp and inn through RCM_P and RCM_N.
*
* Every branch is its own device so that each mismatches independently. rppd bodies go to vss.
* rppd: R = 260 ohm/sq x l/w + 70 ohm.um / w (two heads), as simulated on this kit at tt.
.subckt ppf inp inn ip in qp qn vss

* ---- stage 1: R1 = 100 ohm, C1 = 238 fF, pole 1/(2 pi R1 C1) = 6.7 GHz.
* R1: w = 8 um for matching (23 um^2 of body; the review's PPF mismatch term is 0.7 deg),
* l = 2.81 um gives 91.3 + 8.8 = 100 ohm. Head capacitance to substrate about 1.6 fF a side.
XR1_0 inp  s1_0 vss rppd w=8u l=2.81u
XR1_1 cm   s1_1 vss rppd w=8u l=2.81u
XR1_2 inn  s1_2 vss rppd w=8u l=2.81u
XR1_3 cm   s1_3 vss rppd w=8u l=2.81u
* C1: 12.53 um square MIM: 1.5 fF/um^2 x 157.0 um^2 + 40 aF/um x 50.1 um = 237.5 fF.
* Node j's C comes from the input of node j+1.
XC1_0 cm   s1_0 cap_cmim w=12.53u l=12.53u
XC1_1 inn  s1_1 cap_cmim w=12.53u l=12.53u
XC1_2 cm   s1_2 cap_cmim w=12.53u l=12.53u
XC1_3 inp  s1_3 cap_cmim w=12.53u l=12.53u

* ---- stage 2: R2 = 200 ohm, C2 = 68 fF, pole 11.7 GHz. Twice stage 1's impedance, so it
* loads stage 1 by about half of what an equal-impedance stage would.
* R2: w = 4 um (11 um^2 of body), l = 2.81 um gives 182.7 + 17.5 = 200 ohm; same length as R1
* so that both stages carry the same head-to-body ratio and track over the res corners.
XR2_0 s1_0 ip  vss rppd w=4u l=2.81u
XR2_1 s1_1 qn  vss rppd w=4u l=2.81u
XR2_2 s1_2 in  vss rppd w=4u l=2.81u
XR2_3 s1_3 qp  vss rppd w=4u l=2.81u
* C2: 6.69 um square MIM: 1.5 fF/um^2 x 44.8 um^2 + 40 aF/um x 26.8 um = 68.2 fF.
XC2_0 s1_1 ip  cap_cmim w=6.69u l=6.69u
XC2_1 s1_2 qn  cap_cmim w=6.69u l=6.69u
XC2_2 s1_3 in  cap_cmim w=6.69u l=6.69u
XC2_3 s1_0 qp  cap_cmim w=6.69u l=6.69u

* ---- cm: DC for phases 90 and 270. Differentially cm sits at AC ground by symmetry, so the
* pair only shunts the input with 2 kohm (against a PPF input of about 100 ohm: 0.2 dB).
* 1 kohm each: the Q bases' two biased base currents (6.4 uA each at tt, 4 mA, beta about 620)
* drop 6 mV more than the I bases', a common-mode shift of the Q pair only.
* w = 2 um, l = 7.42 um: 965 + 35 = 1000 ohm; the two must match (a mismatch lets a little of
* the input into cm), hence the same geometry and 15 um^2 of body each.
XRCM_P inp cm vss rppd w=2u l=7.42u
XRCM_N inn cm vss rppd w=2u l=7.42u

*---- estimated wire loads -----------------------------------------------------
* Floorplan: the PPF stands along the core's left edge, each output leg beside its core port
* (ports at x 48 um, y 38 to 200 um of the core). About 50 um of Metal3 a node, 5 fF, stood in
* by a 1.8 um square MIM to vss (4.9 + 0.3 fF). The route inside the core is in its extraction.
XCW_I   ip  vss  cap_cmim  w=1.8u  l=1.8u
XCW_IB  in  vss  cap_cmim  w=1.8u  l=1.8u
XCW_Q   qp  vss  cap_cmim  w=1.8u  l=1.8u
XCW_QB  qn  vss  cap_cmim  w=1.8u  l=1.8u
.ends ppf
