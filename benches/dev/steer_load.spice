*******************************************************************************
* steer_load.spice  Base-line loads and rails for the driver checks
*******************************************************************************
* A line of weight wt feeds four bases of Nx = wt: two sides of the enabled VGA, which divide
* its steering current, and two idle sides.

*---- live side ---------------------------------------------------------------
* nx x 130 uA is the cell's share of 4 mA; 10 fF a unit of steering-node capacitance
.subckt cell_live out dump vdd vss params: nx=1
XQO vdd out  e  vss npn13G2 Nx={nx}
XQD vdd dump e  vss npn13G2 Nx={nx}
IS  e   vss  dc {nx*130u}
RS  e   vss  100k
CS  e   vss  {nx*10f}
.ends cell_live

*---- idle side ---------------------------------------------------------------
* 10 Mohm keeps the devices out of the self-heating stall at zero current
.subckt cell_idle out dump vdd vss params: nx=1
XQO vdd out  e vss npn13G2 Nx={nx}
XQD vdd dump e vss npn13G2 Nx={nx}
RK  e   vss  10meg
.ends cell_idle

*---- line pairs --------------------------------------------------------------
.subckt line_pair_load out dump vdd vss params: nx=1
XLP out dump vdd vss cell_live nx={nx}
XLN out dump vdd vss cell_live nx={nx}
XIP out dump vdd vss cell_idle nx={nx}
XIN out dump vdd vss cell_idle nx={nx}
.ends line_pair_load
* weight 16 is two Nx = 8 devices, since Nx stops at 10
.subckt line_pair_load16 out dump vdd vss
XA out dump vdd vss line_pair_load nx=8
XB out dump vdd vss line_pair_load nx=8
.ends line_pair_load16

*---- rails -------------------------------------------------------------------
* vhi = vdd - 0.30 V, vlo = vhi - 0.35 V, each behind a follower's 10 ohm
.subckt rails vdd vhi vlo vss
EHI hs  vss vdd vss 1
VHI hs  hs2 dc  0.30
RHI hs2 vhi 10
CH  vhi vss 20p
VLO hs2 ls  dc  0.35
RLO ls  vlo 10
CL  vlo vss 20p
.ends rails
