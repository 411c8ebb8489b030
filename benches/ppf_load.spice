* ppf_load testbench: PPF into the VGA inputs, 8 to 11 GHz
*******************************************************************************
* ppf_load.spice  Loaded PPF: imbalance, quadrature and trim residue
*******************************************************************************
* The trim cancels the I/Q imbalance at 10 GHz only, so imb_resid_db is what it leaves across
* the band. A second copy carries 10 fF more on qp and qn, an uneven route that the amplitude
* trim cannot correct.

.include circuits/ppf.spice
.include benches/parts/balun.spice
.include benches/parts/vga_in_load.spice

*---- source and balun --------------------------------------------------------
* open-circuit voltage 1 V (AC)
VS   srcv 0    dc   0  ac 1
RS   srcv src  50
XBAL src  binp binn ct balun
* vcm: V_BE of the 5 mA input plus the tail's headroom
VCM vcmx 0  dc 1.35
RCM vcmx ct 10
CCM ct   0  100p
*---- PPF and VGA inputs ------------------------------------------------------
* ammeters for the power into the PPF
VAP  binp inp dc 0
VAN  binn inn dc 0
XPPF inp  inn ip in qp qn 0 ppf
* steering node at vhi - V_BE
VCOL  vcolx 0    dc   {vdd-1.2}
RCOL  vcolx vcol 1
CCOL  vcol  0    100p
XL_I  ip    0    vcol vga_in_load
XL_IB in    0    vcol vga_in_load
XL_Q  qp    0    vcol vga_in_load
XL_QB qn    0    vcol vga_in_load

*---- uneven copy -------------------------------------------------------------
* Q route longer than the I route
VS2   srcv2  0     dc    0   ac  1
RS2   srcv2  src2  50
XBAL2 src2   inp2  inn2  ct2 balun
VCM2  vcmx2  0     dc    1.35
RCM2  vcmx2  ct2   10
CCM2  ct2    0     100p
XPPF2 inp2   inn2  ip2   in2 qp2 qn2 0 ppf
VCOL2 vcolx2 0     dc    {vdd-1.2}
RCOL2 vcolx2 vcol2 1
CCOL2 vcol2  0     100p
XU_I  ip2    0     vcol2 vga_in_load
XU_IB in2    0     vcol2 vga_in_load
XU_Q  qp2    0     vcol2 vga_in_load
XU_QB qn2    0     vcol2 vga_in_load
CUQP  qp2    0     10f
CUQN  qn2    0     10f

*---- run ---------------------------------------------------------------------
.control
set num_threads=1
op
* vcm at the VGA bases
let vb_i_dc = v(ip)
let vb_q_dc = v(qp)
echo "vb_i_dc = $&vb_i_dc"
echo "vb_q_dc = $&vb_q_dc"
ac lin 31 8e9 11e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let imb = db(vq) - db(vi)
let qerr = 180/pi*cph(vq/vi) - 90
let pb = db(vi)
* power into the PPF against the available |Vs|^2 / (8 x 50 ohm)
let pin = 0.5*(real(v(inp))*real(i(vap)) + imag(v(inp))*imag(i(vap)) + real(v(inn))*real(i(van)) + imag(v(inn))*imag(i(van)))
let il = -10*log10(pin/(1/400))
let s11 = db(2*v(src) - 1)
meas ac imb_8g_db find imb at=8e9
meas ac imb_10g_db find imb at=10e9
meas ac imb_11g_db find imb at=11e9
meas ac qerr_8g_deg find qerr at=8e9
meas ac qerr_10g_deg find qerr at=10e9
meas ac qerr_11g_deg find qerr at=11e9
meas ac port_base_10g_db find pb at=10e9
meas ac balun_il_8g_db find il at=8e9
meas ac balun_il_10g_db find il at=10e9
meas ac balun_il_11g_db find il at=11e9
meas ac s11_max_db max s11
let vi2 = v(ip2) - v(in2)
let vq2 = v(qp2) - v(qn2)
let imb2 = db(vq2) - db(vi2)
let qerr2 = 180/pi*cph(vq2/vi2) - 90
meas ac imb_uneven_10g_db find imb2 at=10e9
meas ac qerr_uneven_10g_deg find qerr2 at=10e9
let resid = abs(imb - imb_10g_db)
meas ac imb_resid_db max resid
let aimb = abs(imb)
let aq = abs(qerr)
let imb_max_db = imb[0]
let qerr_max_deg = qerr[0]
let k = 0
while k < length(imb)
  if aimb[k] > abs(imb_max_db)
    let imb_max_db = imb[k]
  end
  if aq[k] > abs(qerr_max_deg)
    let qerr_max_deg = qerr[k]
  end
  let k = k + 1
end
echo "imb_8g_db = $&imb_8g_db"
echo "imb_10g_db = $&imb_10g_db"
echo "imb_11g_db = $&imb_11g_db"
echo "qerr_8g_deg = $&qerr_8g_deg"
echo "qerr_10g_deg = $&qerr_10g_deg"
echo "qerr_11g_deg = $&qerr_11g_deg"
echo "imb_max_db = $&imb_max_db"
echo "imb_resid_db = $&imb_resid_db"
echo "qerr_max_deg = $&qerr_max_deg"
echo "port_base_10g_db = $&port_base_10g_db"
let port_base_inc_10g_db = port_base_10g_db + 20*log10(2)
echo "port_base_inc_10g_db = $&port_base_inc_10g_db"
echo "balun_il_8g_db = $&balun_il_8g_db"
echo "balun_il_10g_db = $&balun_il_10g_db"
echo "balun_il_11g_db = $&balun_il_11g_db"
echo "s11_max_db = $&s11_max_db"
echo "imb_uneven_10g_db = $&imb_uneven_10g_db"
echo "qerr_uneven_10g_deg = $&qerr_uneven_10g_deg"
.endc
.end
