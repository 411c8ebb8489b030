* ppf testbench: the drawn PPF into the VGA inputs, 8 to 11 GHz
*******************************************************************************
* ppf.spice  I and Q of the extracted PPF alone, for the ppf_rms_phase row
*******************************************************************************
* The bench balun from a 50 ohm source drives the PPF, and each output carries one output's
* share of the VGA inputs at their operating point, biased as benches/ppf_load.spice biases
* them. The deck writes the two output pairs over the band; arivec/ppfbench.py forms the 64
* states from them with the decoder's words and signs, after the trim's I/Q gain correction at
* 10 GHz, and prints the worst RMS phase error over the band.

.include circuits/ppf.spice
.include benches/parts/balun.spice
.include benches/parts/vga_in_load.spice

*---- source and balun --------------------------------------------------------
* open-circuit voltage 1 V (AC)
VS   srcv 0    dc   0  ac 1
RS   srcv src  50
XBAL src  inp  inn  ct balun
* vcm: V_BE of the 5 mA input plus the tail's headroom
VCM vcmx 0  dc 1.35
RCM vcmx ct 10
CCM ct   0  100p

*---- PPF and VGA inputs ------------------------------------------------------
XPPF inp  inn ip in qp qn 0 ppf
* steering node at vhi - V_BE
VCOL  vcolx 0    dc   {vdd-1.2}
RCOL  vcolx vcol 1
CCOL  vcol  0    100p
XL_I  ip    0    vcol vga_in_load
XL_IB in    0    vcol vga_in_load
XL_Q  qp    0    vcol vga_in_load
XL_QB qn    0    vcol vga_in_load

*---- run ---------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ip in qp qn
op
* vcm at the VGA bases
let vb_dc = v(ip)
echo "vb_dc = $&vb_dc"
ac lin 31 8e9 11e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata ppf.data vi vq
.endc
.end
