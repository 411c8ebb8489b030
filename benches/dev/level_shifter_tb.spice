* level_shifter_tb: one level shifter with its base-driver load
*******************************************************************************
* level_shifter_tb.spice  Level shifter: delays, edges and static current
*******************************************************************************
* Not a sign-off bench. The input rises at 2 ns and falls at 12 ns. Static currents come from
* the last ns of each hold and from the operating point with a = 0.

.include circuits/level_shifter.spice
.include circuits/base_driver.spice
.include benches/dev/steer_load.spice

VDDLS vdd_ls 0    dc     {vdd}
VDDL  vddl   0    dc     {vdd_logic}
VDDR  vddr   0    dc     {vdd}
VA    ain    0    pulse(0 {vdd_logic} 2n 50p 50p 9.95n 40n)
RA    ain    a    50
XLS   a      vddl vdd_ls 0   y yb   level_shifter
XRAIL vddr   vhi  vlo    0   rails
XOUT  y      yb   vhi    vlo 0 out  base_driver wt=16
XDMP  yb     y    vhi    vlo 0 dump base_driver wt=16
XLD   out    dump vddr   0   line_pair_load16

.options method=gear reltol=1e-4 warn=1 maxwarns=20
.control
set num_threads=1
* operating point with a = 0 (the transient's start), checked by its outputs being at the rails
op
let istat_op_vdd_a0_na = -i(vddls)*1e9
let istat_op_vddl_a0_na = -i(vddl)*1e9
let y_op = v(y)
let yb_op = v(yb)
echo "istat_op_vdd_a0_na = $&istat_op_vdd_a0_na"
echo "istat_op_vddl_a0_na = $&istat_op_vddl_a0_na"
echo "y_op_v = $&y_op"
echo "yb_op_v = $&yb_op"
tran 2p 22n
let hl = mean(v(vddl))/2
let h = mean(v(vdd_ls))/2
meas tran tpd_y_rise_ns trig v(a) val=$&hl rise=1 targ v(y) val=$&h rise=1
meas tran tpd_yb_fall_ns trig v(a) val=$&hl rise=1 targ v(yb) val=$&h fall=1
meas tran tpd_y_fall_ns trig v(a) val=$&hl fall=1 targ v(y) val=$&h fall=1
meas tran tpd_yb_rise_ns trig v(a) val=$&hl fall=1 targ v(yb) val=$&h rise=1
let v10 = 0.1*mean(v(vdd_ls))
let v90 = 0.9*mean(v(vdd_ls))
meas tran tr_y trig v(y) val=$&v10 rise=1 targ v(y) val=$&v90 rise=1
meas tran tf_yb trig v(yb) val=$&v90 fall=1 targ v(yb) val=$&v10 fall=1
meas tran idd_a1 avg i(vddls) from=10.9n to=11.9n
meas tran iddl_a1 avg i(vddl) from=10.9n to=11.9n
meas tran idd_a0 avg i(vddls) from=20.9n to=21.9n
meas tran iddl_a0 avg i(vddl) from=20.9n to=21.9n
meas tran y_hi avg v(y) from=10.9n to=11.9n
meas tran yb_hi avg v(yb) from=20.9n to=21.9n
let tpd_y_rise_ns = tpd_y_rise_ns*1e9
let tpd_yb_fall_ns = tpd_yb_fall_ns*1e9
let tpd_y_fall_ns = tpd_y_fall_ns*1e9
let tpd_yb_rise_ns = tpd_yb_rise_ns*1e9
let tr_y_ns = tr_y*1e9
let tf_yb_ns = tf_yb*1e9
let istat_vdd_a1_na = -idd_a1*1e9
let istat_vdd_a0_na = -idd_a0*1e9
let istat_vddl_a1_na = -iddl_a1*1e9
let istat_vddl_a0_na = -iddl_a0*1e9
let tpd_max_ns = max(max(tpd_y_rise_ns,tpd_yb_fall_ns),max(tpd_y_fall_ns,tpd_yb_rise_ns))
echo "tpd_y_rise_ns = $&tpd_y_rise_ns"
echo "tpd_yb_fall_ns = $&tpd_yb_fall_ns"
echo "tpd_y_fall_ns = $&tpd_y_fall_ns"
echo "tpd_yb_rise_ns = $&tpd_yb_rise_ns"
echo "tpd_max_ns = $&tpd_max_ns"
echo "tr_y_ns = $&tr_y_ns"
echo "tf_yb_ns = $&tf_yb_ns"
echo "istat_vdd_a1_na = $&istat_vdd_a1_na"
echo "istat_vdd_a0_na = $&istat_vdd_a0_na"
echo "istat_vddl_a1_na = $&istat_vddl_a1_na"
echo "istat_vddl_a0_na = $&istat_vddl_a0_na"
echo "y_high_v = $&y_hi"
echo "yb_high_v = $&yb_hi"
wrdata ls_wave.txt v(a) v(y) v(yb) v(xls.x) v(xls.xb) v(xls.ab)
.endc
.end
