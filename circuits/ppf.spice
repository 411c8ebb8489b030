*******************************************************************************
* ppf.spice  Second-order constant-phase RC polyphase filter
*******************************************************************************
* Stage k takes node j's input through R_k and node j+1's through C_k (j = 0..3, mod 4). The
* first stage is fed as the constant-phase type: phase 0 from inp, 180 from inn, 90 and 270
* from cm, which the symmetry holds at AC ground. Each output pair is then in quadrature by
* symmetry, and the residue of the unwanted sequence is a gain imbalance that the Q trim
* cancels. Q leads I by 90 deg: ip = node 0, in = node 2, qp = node 3, qn = node 1.
*
* The poles at 6.7 and 11.7 GHz balance the imbalance residue across 8 to 11 GHz at the bcs and
* wcs RC corners (0.36 and 0.37 dB); 7.5 and 12 GHz left 0.49 and 0.23 dB. Every branch is its
* own device, so each mismatches on its own. rppd: 260 ohm/sq x l/w plus 70 ohm.um / w of heads.
.subckt ppf inp inn ip in qp qn vss

*---- stage 1 -----------------------------------------------------------------
* 100 ohm and 238 fF, 6.7 GHz
XR1_0  inp   s1_0  vss       rppd  w=8u  l=2.81u      $ 23 um^2 of body for matching
XR1_1  cm    s1_1  vss       rppd  w=8u  l=2.81u
XR1_2  inn   s1_2  vss       rppd  w=8u  l=2.81u
XR1_3  cm    s1_3  vss       rppd  w=8u  l=2.81u
XC1_0  cm    s1_0  cap_cmim  w=12.53u  l=12.53u   $ 1.5 fF/um^2 x 157 um^2 plus 40 aF/um of edge
XC1_1  inn   s1_1  cap_cmim  w=12.53u  l=12.53u
XC1_2  cm    s1_2  cap_cmim  w=12.53u  l=12.53u
XC1_3  inp   s1_3  cap_cmim  w=12.53u  l=12.53u

*---- stage 2 -----------------------------------------------------------------
* 200 ohm and 68 fF, 11.7 GHz. Twice stage 1's impedance, so it loads stage 1 by about half.
XR2_0  s1_0  ip    vss       rppd  w=4u  l=2.81u      $ R1's length, so both track over the res corners
XR2_1  s1_1  qn    vss       rppd  w=4u  l=2.81u
XR2_2  s1_2  in    vss       rppd  w=4u  l=2.81u
XR2_3  s1_3  qp    vss       rppd  w=4u  l=2.81u
XC2_0  s1_1  ip    cap_cmim  w=6.69u  l=6.69u
XC2_1  s1_2  qn    cap_cmim  w=6.69u  l=6.69u
XC2_2  s1_3  in    cap_cmim  w=6.69u  l=6.69u
XC2_3  s1_0  qp    cap_cmim  w=6.69u  l=6.69u

*---- cm ----------------------------------------------------------------------
* DC for phases 90 and 270, from the balun's centre tap through inp and inn. The pair shunts
* the input with 2 kohm only, and the two must match, or a little of the input reaches cm.
XRCM_P  inp  cm  vss  rppd  w=2u  l=7.42u   $ 1 kohm, 15 um^2 of body
XRCM_N  inn  cm  vss  rppd  w=2u  l=7.42u

* The wiring is drawn (layout/ppf.py) and is in the extraction that the benches simulate: the
* outputs' runs to the core's trunks, about 10 fF each, and the stage buses.
.ends ppf
