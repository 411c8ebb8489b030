* bias testbench: headroom of the conducting VGA stacks
*******************************************************************************
* bias.spice  Headroom and sink margins from a settled transient
*******************************************************************************
* Code 0 (4 mA a side on the summing node) and code 8 (5.7 mA a side) are the states of least
* and most load current. The out devices' collectors sit below the dumps' and trim cells', so
* they bound the steering V_CE. No RF: bias points only.

.include circuits/arivec.spice
.include benches/parts/balun.spice
.include benches/parts/load100.spice

*---- source, balun and load --------------------------------------------------
VS   src0 0    DC   0
RS   src0 src  50
XBAL src  rfip rfin vcm balun
XDUT rfip rfin vcm rfop rfon iref vdd vddl 0 wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0
+ sel_i sel_q tq4 tq3 tq2 tq1 tq0 arivec
XLD rfop rfon load100

*---- supplies and reference --------------------------------------------------
VDD  vdd  0 {vdd}
VDDL vddl 0 {vdd_logic}
IREF iref 0 100u
RREF iref 0 1meg

*---- logic levels ------------------------------------------------------------
* code 0 first (wi 31, wq 0), trim 17 = 10001, through 50 ohm
VWI4 bwi4 0     {vdd_logic}
VWI3 bwi3 0     {vdd_logic}
VWI2 bwi2 0     {vdd_logic}
VWI1 bwi1 0     {vdd_logic}
VWI0 bwi0 0     {vdd_logic}
VWQ4 bwq4 0     0
VWQ3 bwq3 0     0
VWQ2 bwq2 0     0
VWQ1 bwq1 0     0
VWQ0 bwq0 0     0
VSI  bsi  0     0
VSQ  bsq  0     0
VTQ4 btq4 0     {vdd_logic}
VTQ3 btq3 0     0
VTQ2 btq2 0     0
VTQ1 btq1 0     0
VTQ0 btq0 0     {vdd_logic}
RWI4 bwi4 wi4   50
RWI3 bwi3 wi3   50
RWI2 bwi2 wi2   50
RWI1 bwi1 wi1   50
RWI0 bwi0 wi0   50
RWQ4 bwq4 wq4   50
RWQ3 bwq3 wq3   50
RWQ2 bwq2 wq2   50
RWQ1 bwq1 wq1   50
RWQ0 bwq0 wq0   50
RSI  bsi  sel_i 50
RSQ  bsq  sel_q 50
RTQ4 btq4 tq4   50
RTQ3 btq3 tq3   50
RTQ2 btq2 tq2   50
RTQ1 btq1 tq1   50
RTQ0 btq0 tq0   50

*---- run ---------------------------------------------------------------------
.control
set num_threads=1
* Each state's least V_CE is formed in its own plot with scalars only and carried on as a
* shell variable. A vector made before the runs and written from later plots crashed ngspice.
save v(xdut.outp) v(xdut.outn) v(xdut.xcore.xvip_sp) v(xdut.xcore.xvip_sn)
+ v(xdut.xcore.xvip_e1) v(xdut.xcore.xvip_e2) v(xdut.xcore.xvqp_sp) v(xdut.xcore.xvqp_sn)
+ v(xdut.xcore.xvqp_e1) v(xdut.xcore.xvqp_e2) v(vddl)
set vmin = 1e9
foreach k 0 1
  if $k = 1
*   code 8: I+ and Q+ at word 22 = 10110
    let vl = v(vddl)[0]
    alter vwi3 dc = 0
    alter vwi0 dc = 0
    alter vwq4 dc = $&vl
    alter vwq2 dc = $&vl
    alter vwq1 dc = $&vl
    set tag = code8
  else
    set tag = code0
  end
  tran 20p 12n
  let n = length(time) - 1
  let a1 = v(xdut.xcore.xvip_sp)[n] - v(xdut.xcore.xvip_e1)[n]
  let a2 = v(xdut.xcore.xvip_sn)[n] - v(xdut.xcore.xvip_e2)[n]
  let a3 = v(xdut.outp)[n] - v(xdut.xcore.xvip_sp)[n]
  let a4 = v(xdut.outn)[n] - v(xdut.xcore.xvip_sn)[n]
  let a5 = v(xdut.xcore.xvqp_sp)[n] - v(xdut.xcore.xvqp_e1)[n]
  let a6 = v(xdut.xcore.xvqp_sn)[n] - v(xdut.xcore.xvqp_e2)[n]
  let a7 = v(xdut.outp)[n] - v(xdut.xcore.xvqp_sp)[n]
  let a8 = v(xdut.outn)[n] - v(xdut.xcore.xvqp_sn)[n]
  let m = a1
  if a2 < m
    let m = a2
  end
  if a3 < m
    let m = a3
  end
  if a4 < m
    let m = a4
  end
  if a5 < m
    let m = a5
  end
  if a6 < m
    let m = a6
  end
  if a7 < m
    let m = a7
  end
  if a8 < m
    let m = a8
  end

*   sink currents (mA) and saturation margins (V)
  let ti = 1e3 * @n.xdut.xbias.xmti.nsg13_hv_nmos[ids]
  let tq = 1e3 * @n.xdut.xbias.xmtq.nsg13_hv_nmos[ids]
  let ep = 1e3 * @n.xdut.xcomb.xmep.nsg13_hv_nmos[ids]
  let en = 1e3 * @n.xdut.xcomb.xmen.nsg13_hv_nmos[ids]
  let st = 1e3 * @n.xdut.xbias.xmstr.nsg13_hv_nmos[ids]
  let mti = @n.xdut.xbias.xmti.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmti.nsg13_hv_nmos[vdss]
  let mtq = @n.xdut.xbias.xmtq.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmtq.nsg13_hv_nmos[vdss]
  let mep = @n.xdut.xcomb.xmep.nsg13_hv_nmos[vds] - @n.xdut.xcomb.xmep.nsg13_hv_nmos[vdss]
  let men = @n.xdut.xcomb.xmen.nsg13_hv_nmos[vds] - @n.xdut.xcomb.xmen.nsg13_hv_nmos[vdss]
  let mst = @n.xdut.xbias.xmstr.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmstr.nsg13_hv_nmos[vdss]
  let dti = @n.xdut.xbias.xmti.nsg13_hv_nmos[vds]
  let dtq = @n.xdut.xbias.xmtq.nsg13_hv_nmos[vds]
  let dep = @n.xdut.xcomb.xmep.nsg13_hv_nmos[vds]
  let dst = @n.xdut.xbias.xmstr.nsg13_hv_nmos[vds]
  let dref = @n.xdut.xbias.xmn0.nsg13_hv_nmos[vds]
  let iref = 1e6 * @n.xdut.xbias.xmn0.nsg13_hv_nmos[ids]
  echo "# state $k sink V_DS: tails $&dti $&dtq, EF $&dep, string $&dst, reference $&dref at $&iref uA"
  echo "tail_i_ma_$tag = $&ti"
  echo "tail_q_ma_$tag = $&tq"
  echo "ef_p_ma_$tag = $&ep"
  echo "ef_n_ma_$tag = $&en"
  echo "string_ma_$tag = $&st"
  echo "tail_i_sat_margin_v_$tag = $&mti"
  echo "tail_q_sat_margin_v_$tag = $&mtq"
  echo "ef_p_sat_margin_v_$tag = $&mep"
  echo "ef_n_sat_margin_v_$tag = $&men"
  echo "string_sat_margin_v_$tag = $&mst"
  echo "# state $k (0: code 0, 1: code 8): input V_CE $&a1 $&a2 $&a5 $&a6, out V_CE $&a3 $&a4 $&a7 $&a8, least $&m"
  let prev = $vmin
  if m < prev
    set vmin = "$&m"
  end
end
let vce_min_v = $vmin
echo "vce_min_v = $&vce_min_v"
.endc
.end
