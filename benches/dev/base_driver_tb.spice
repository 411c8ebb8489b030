* base_driver_tb: drivers of all five weights on their base-line loads
*******************************************************************************
* base_driver_tb.spice  Base drivers: drop, settling and make-before-break
*******************************************************************************
* Not a sign-off bench. All five bits rise together at 2 ns (word 0 to 31) and fall at 12 ns.
* settle_ns is against the line's own rail, since the rail's recovery from the code change's
* charge is the bias tree's and moves every line alike. mbb_mv stays well above 0 while
* make-before-break holds.

.include circuits/level_shifter.spice
.include circuits/base_driver.spice
.include benches/dev/steer_load.spice

*---- supplies, input and rails ----------------------------------------------
VDDLS vdd_ls 0   dc  {vdd}
VDDL  vddl   0   dc  {vdd_logic}
VDDR  vddr   0   dc  {vdd}
VA    ain    0   pulse(0 {vdd_logic} 2n 50p 50p 9.95n 40n)
RA    ain    a   50
XRAIL vddr   vhi vlo 0 rails

*---- one shifter and driver pair a weight ------------------------------------
XLS1  a    vddl vdd_ls 0   y1             yb1  level_shifter
VI1   vhi  vhi1 dc     0
XOUT1 y1   yb1  vhi1   vlo 0              out1 base_driver wt=1
XDMP1 yb1  y1   vhi    vlo 0              dmp1 base_driver wt=1
XLD1  out1 dmp1 vddr   0   line_pair_load nx=1

XLS2  a    vddl vdd_ls 0   y2             yb2  level_shifter
VI2   vhi  vhi2 dc     0
XOUT2 y2   yb2  vhi2   vlo 0              out2 base_driver wt=2
XDMP2 yb2  y2   vhi    vlo 0              dmp2 base_driver wt=2
XLD2  out2 dmp2 vddr   0   line_pair_load nx=2

XLS4  a    vddl vdd_ls 0   y4             yb4  level_shifter
VI4   vhi  vhi4 dc     0
XOUT4 y4   yb4  vhi4   vlo 0              out4 base_driver wt=4
XDMP4 yb4  y4   vhi    vlo 0              dmp4 base_driver wt=4
XLD4  out4 dmp4 vddr   0   line_pair_load nx=4

XLS8  a    vddl vdd_ls 0   y8             yb8  level_shifter
VI8   vhi  vhi8 dc     0
XOUT8 y8   yb8  vhi8   vlo 0              out8 base_driver wt=8
XDMP8 yb8  y8   vhi    vlo 0              dmp8 base_driver wt=8
XLD8  out8 dmp8 vddr   0   line_pair_load nx=8

XLS16  a     vddl  vdd_ls 0   y16 yb16  level_shifter
VI16   vhi   vhi16 dc     0
XOUT16 y16   yb16  vhi16  vlo 0   out16 base_driver wt=16
XDMP16 yb16  y16   vhi    vlo 0   dmp16 base_driver wt=16
XLD16  out16 dmp16 vddr   0   line_pair_load16

.options method=gear reltol=1e-4 warn=1 maxwarns=20
.control
set num_threads=1
set numdgt=6
tran 2p 22n
let hl = mean(v(vddl))/2
meas tran t_edge_r when v(a)=$&hl rise=1
meas tran t_edge_f when v(a)=$&hl fall=1
meas tran vhi_on avg v(vhi) from=10.9n to=11.9n
meas tran vlo_on avg v(vlo) from=10.9n to=11.9n
let dmin = 1000
let dmax = 0
let mbbmin = 1
foreach w 1 2 4 8 16
  meas tran vout_on_$w avg v(out$w) from=10.9n to=11.9n
  meas tran vdmp_on_$w avg v(dmp$w) from=10.9n to=11.9n
  meas tran vout_off_$w avg v(out$w) from=1n to=1.9n
  meas tran vhi_off_$w avg v(vhi) from=1n to=1.9n
  meas tran il_$w avg i(vi$w) from=10.9n to=11.9n
  let drop = (vhi_on - vout_on_$w)*1e3
  let iline = il_$w*1e6
  let rel = v(out$w) - v(vhi)
  let r0 = vout_off_$w - vhi_off_$w
  let sw = (vout_on_$w - vhi_on) - r0
  let l1 = r0 + 0.632*sw
  let l2 = r0 + 0.865*sw
  meas tran t1_$w when rel=$&l1 rise=1 from=2n
  meas tran t2_$w when rel=$&l2 rise=1 from=2n
  let tau = (t2_$w - t1_$w)*1e9
  meas tran vdmp_off_$w avg v(dmp$w) from=1n to=1.9n
  meas tran vlo_off_$w avg v(vlo) from=1n to=1.9n
  let rlo = v(dmp$w) - v(vlo)
  let q0 = vdmp_off_$w - vlo_off_$w
  let swl = (vdmp_on_$w - vlo_on) - q0
  let k1 = q0 + 0.632*swl
  let k2 = q0 + 0.865*swl
  meas tran tl1_$w when rlo=$&k1 fall=1 from=2n
  meas tran tl2_$w when rlo=$&k2 fall=1 from=2n
  let tau_lo = (tl2_$w - tl1_$w)*1e9
  let err = abs(v(vhi) - v(out$w) - (vhi_on - vout_on_$w))
  meas tran ts_$w when err=0.004 fall=last from=2n to=11.9n
  let settle = (ts_$w - t_edge_r)*1e9
  let errlo = abs(v(dmp$w) - v(vlo) - (vdmp_on_$w - vlo_on))
  meas tran tsl_$w when errlo=0.004 fall=last from=2n to=11.9n
  let settle_lo = (tsl_$w - t_edge_r)*1e9
  let hi2 = (v(out$w) + v(dmp$w) + abs(v(out$w) - v(dmp$w)))/2 - v(vlo)
  meas tran mbb_$w min hi2 from=1.9n to=21.9n
  let mbb = mbb_$w*1e3
  echo "drop_mv_w$w = $&drop"
  echo "iline_ua_w$w = $&iline"
  echo "tau_ns_w$w = $&tau"
  echo "settle_ns_w$w = $&settle"
  echo "settle_lo_ns_w$w = $&settle_lo"
  echo "tau_lo_ns_w$w = $&tau_lo"
  echo "mbb_mv_w$w = $&mbb"
  if drop < dmin
    let dmin = drop
  end
  if drop > dmax
    let dmax = drop
  end
end
let drop_spread_mv = dmax - dmin
echo "drop_spread_mv = $&drop_spread_mv"
meas tran vhi_min min v(vhi) from=2n to=11.9n
let vhi_dip_mv = (vhi_on - vhi_min)*1e3
echo "vhi_dip_mv = $&vhi_dip_mv"
let vhi_v = vhi_on
let vlo_v = vlo_on
echo "vhi_v = $&vhi_v"
echo "vlo_v = $&vlo_v"
wrdata bd_wave.txt v(a) v(out16) v(dmp16) v(out1) v(dmp1) v(vhi) v(vlo) v(y16) v(yb16) v(xld16.xa.xlp.e)
.endc
.end
