*******************************************************************************
* vga_in_load.spice  One PPF output's load of VGA inputs
*******************************************************************************
* Each PPF node carries one base of the enabled VGA of its pair and one of the disabled one.
* Half circuits of the degenerated pairs, with the common emitter node a virtual ground for the
* differential signal. vcol is the steering node, held at low impedance by the steering emitters.
.subckt vga_in_load n vss vcol

*---- biased input ------------------------------------------------------------
* Nx = 5 at 5 mA, half of the 10 mA tail
XQB  vcol n   eb  vss  npn13G2 Nx=5 selft=0
XREB eb   tb  vss rsil w=10u l=3.34u
IB   tb   vss dc  5m
RIB  tb   vss 10k
CB   tb   vss 100p

*---- idle input --------------------------------------------------------------
* 1 Mohm stands in for the off tail switch's leakage, about 0.7 uA
XQI  vcol n   ei  vss  npn13G2 Nx=5 selft=0
XREI ei   ti  vss rsil w=10u l=3.34u
RI   ti   vss 1meg
CI   ti   vss 100p
.ends vga_in_load
