*******************************************************************************
* base_driver.spice  One steering base line to vhi or vlo
*******************************************************************************
* y high puts the line at vhi (its HBTs conduct), yb high at vlo. Both switches are hv PMOS
* with their n-wells at vhi, and their gates swing 0 / vdd from the level shifter.
*
* wt is the bit weight. The line carries wt x 0.1 to 0.9 uA of base current over the corners, so
* the vhi switch and the decoupling are wt copies of one unit: every weight drops the same
* voltage and has the same R x C. The copies are fingers of one device, so the ratio is set by
* drawn width alone.
*
* The vlo switch has a quarter of the vhi switch's width and less gate drive, so a line falls
* to vlo about 4.5 times slower than it rises to vhi. An out line and its dump line, driven with
* y and yb swapped, therefore never sit at vlo together.
.subckt base_driver y yb vhi vlo vss out params: wt=1

*---- vhi switch --------------------------------------------------------------
* 1.51 kohm at tt, 2.12 kohm at slow_hot per unit weight
XMH  out  yb  vhi  vhi  sg13_hv_pmos  w={wt*4e-6}  l=0.4u  ng={2*wt}
+ ad={wt*0.76e-12}  pd={wt*4.76e-6}
+ as={2e-6*(0.68e-6+(wt-1)*0.38e-6)}  ps={2*(2e-6*(wt+1)+0.68e-6+(wt-1)*0.38e-6)}

*---- vlo switch --------------------------------------------------------------
XML  out  y  vlo  vhi  sg13_hv_pmos  w={wt*1e-6}  l=0.4u  ng={2*wt}
+ ad={wt*0.19e-12}  pd={wt*1.76e-6}
+ as={0.5e-6*(0.68e-6+(wt-1)*0.38e-6)}  ps={2*(0.5e-6*(wt+1)+0.68e-6+(wt-1)*0.38e-6)}

*---- line decoupling ---------------------------------------------------------
* To vhi, not vss. A code change draws the lines' charge from vhi, which dips and recovers over
* about 1 ns; to vss, each conducting line lagged vhi and the gain moved 0.3 dB for 1.5 ns.
XCD  out  vhi  cap_cmim  w={sqrt(wt)*6.8e-6}  l={sqrt(wt)*6.8e-6}   $ 69.4 fF x wt: tau 0.15 ns at tt, 0.24 ns at slow_hot
.ends base_driver
