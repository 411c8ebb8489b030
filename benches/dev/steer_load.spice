* steer_load: bench load of one steering cell's out and dump base lines (not IP).
* A base line of weight wt feeds four bases of Nx = wt: the two sides of the enabled VGA,
* whose steering node current the cell divides between its out and dump devices, and the two
* sides of the disabled VGA, which carry no current (architecture, section 3).
*
* cell_live: one side of the enabled VGA. The out and dump devices share an emitter node that
* sinks nx x 130 uA (the cell's share of the 4 mA side current, 4 mA / 31 per unit), through a
* 100 kohm source impedance, with nx x 10 fF of the steering node's capacitance (about 300 fF
* over 31 units). Collectors to vdd (the combiner node sits within 0.2 V of it).
.subckt cell_live out dump vdd vss params: nx=1
XQO vdd out  e vss npn13G2 Nx={nx}
XQD vdd dump e vss npn13G2 Nx={nx}
IS e vss dc {nx*130u}
RS e vss 100k
CS e vss {nx*10f}
.ends cell_live
* cell_idle: one side of the disabled VGA: the same two devices, no tail. 10 Mohm keeps a
* fraction of a uA in them (the off tail switch's leakage), out of the VBIC self-heating stall.
.subckt cell_idle out dump vdd vss params: nx=1
XQO vdd out  e vss npn13G2 Nx={nx}
XQD vdd dump e vss npn13G2 Nx={nx}
RK e vss 10meg
.ends cell_idle
* the load of one out/dump line pair of weight wt <= 8
.subckt line_pair_load out dump vdd vss params: nx=1
XLP out dump vdd vss cell_live nx={nx}
XLN out dump vdd vss cell_live nx={nx}
XIP out dump vdd vss cell_idle nx={nx}
XIN out dump vdd vss cell_idle nx={nx}
.ends line_pair_load
* weight 16: every base is two Nx = 8 devices (Nx stops at 10)
.subckt line_pair_load16 out dump vdd vss
XA out dump vdd vss line_pair_load nx=8
XB out dump vdd vss line_pair_load nx=8
.ends line_pair_load16
* the steering rails as the bias tree is to make them: vhi = vdd - 0.30 V and vlo = vhi - 0.35 V,
* each a bench source behind 10 ohm (a follower's output resistance) with 20 pF of decoupling.
.subckt rails vdd vhi vlo vss
EHI hs vss vdd vss 1
VHI hs hs2 dc 0.30
RHI hs2 vhi 10
CH vhi vss 20p
VLO hs2 ls dc 0.35
RLO ls vlo 10
CL vlo vss 20p
.ends rails
