* base_driver: puts one steering base line at vhi or vlo, locally decoupled to vhi.
*
*   y high, yb low  ->  out = vhi   (the line's HBTs conduct)
*   y low,  yb high ->  out = vlo   (350 mV lower: an idle cell leaks under 1e-4 at 85 C)
*
* Two sg13_hv_pmos switches with their n-wells at vhi, the highest rail they touch. The gates
* swing 0 / vdd from the level shifter: off, each gate sits 0.3 V above its source (vhi =
* vdd - 0.3 V); on, each sees about 2 V of gate drive.
*
* wt = the bit weight (1, 2, 4, 8, 16). The line carries the base current of its bases, wt x
* 0.1 to 0.9 uA over the corners (simulated, benches/dev/base_driver_tb.spice), so the vhi
* switch is wt copies of one unit: every weight then drops the same voltage and every
* conducting base sits at the same voltage (design review R2). The copies are fingers of one
* device (2 x wt fingers, drain shared between finger pairs), so the ratio is set by drawn
* width alone. Simulated drops: 0.49 to 0.54 mV at tt, 1.74 to 1.90 mV at slow_hot; the spread
* between weights (0.05 mV at tt, 0.15 mV at slow_hot) is the HBTs' own: an Nx = 1 device
* draws about 9 % more base current per unit than an Nx = 8 one.
*
* The decoupling is wt copies of a unit MIM: the line's R x C is the same for every weight,
* 1.5 kohm x (70 fF + about 30 fF of HBT bases and junctions) = 0.15 ns at tt and 0.24 ns at
* slow_hot, under the 0.25 ns that lets a line reach 4 mV of its rail in 1.1 ns (review R8).
*
* Make-before-break: the vlo switch has a quarter of the vhi switch's width per unit (and
* less gate drive, its source being the line), so a line falls to vlo about 4.5 times slower
* than it rises to vhi (tau 0.67 against 0.15 ns at tt). An out line and its dump line, driven
* with y and yb swapped, therefore never sit at vlo together: the rising one is at vhi before
* the falling one is half way (the higher of the pair never below vlo + 240 mV at tt).
*
* Junction areas: per the kit's finger layout, with ng = 2 wt fingers, z1 = 0.34 um end
* diffusions (source) and z2 = 0.38 um shared ones (the drain between each pair).
.subckt base_driver y yb vhi vlo vss out params: wt=1

* vhi switch: 2 wt fingers of 2 um, l = 0.4 um (the kit's minimum for the 3.3 V PFET: least
* gate load on the shifter for the on-resistance). 4 um per unit weight gives 1.51 kohm at tt
* and 2.12 kohm at slow_hot (ss, 85 C, vhi 2.075 V); the first cut's 3 um (2 kohm at tt,
* 2.8 kohm at slow_hot) put the line's tau at 0.31 ns there.
XMH out yb vhi vhi sg13_hv_pmos w={wt*4e-6} l=0.4u ng={2*wt}
+ ad={wt*0.76e-12} pd={wt*4.76e-6}
+ as={2e-6*(0.68e-6+(wt-1)*0.38e-6)} ps={2*(2e-6*(wt+1)+0.68e-6+(wt-1)*0.38e-6)}

* vlo switch: 2 wt fingers of 0.5 um, l = 0.4 um: a quarter of the vhi switch's width, and its
* gate drive (the line voltage, 2.2 falling to 1.85 V) falls as the line falls; body at vhi.
* Drain is the shared diffusion on the line side, source (ends) on vlo.
XML out y vlo vhi sg13_hv_pmos w={wt*1e-6} l=0.4u ng={2*wt}
+ ad={wt*0.19e-12} pd={wt*1.76e-6}
+ as={0.5e-6*(0.68e-6+(wt-1)*0.38e-6)} ps={2*(0.5e-6*(wt+1)+0.68e-6+(wt-1)*0.38e-6)}

* line decoupling: a sqrt(wt) x 6.8 um square MIM, 69.4 fF x wt (+ 1.1 fF x sqrt(wt) of edge):
* the base of every steering HBT on the line is an AC ground at 10 GHz (230 ohm / wt). The
* first cut's 84 fF unit gave a tau of 0.35 ns with the 3 um switch.
* The MIM goes to vhi, not vss. A code change draws the lines' charge from vhi, which dips by
* up to 125 mV and recovers over about 1 ns; to vss, each conducting line lagged vhi by its
* 0.15 ns while the trim line (decoupled to vhi) did not, and the gain moved 0.3 dB for 1.5 ns
* (step bench at tt). To vhi, every conducting line and the trim line move with vhi, and the
* RF base currents of the two sides cancel on it.
XCD out vhi cap_cmim w={sqrt(wt)*6.8e-6} l={sqrt(wt)*6.8e-6}
.ends base_driver
