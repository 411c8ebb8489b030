* vga_in_load: what one PPF output node sees of the VGA core (bench part, outside the IP).
* One biased VGA input and one idle one: each PPF node carries one base of the enabled VGA of
* its pair (I+ or I-, Q+ or Q-) and one of the disabled one (architecture, section 1).
* Half-circuit of each degenerated pair as circuits/vga_core.spice draws it: npn13G2 Nx = 5 over
* 3.2 ohm of rsil, selft=0. The pair's common emitter node is a virtual ground for the
* differential signal the PPF delivers, so each half ends in a large capacitor there.
* The collector goes to vcol, the steering node's voltage (about vhi - V_BE, 1.3 V at tt),
* which the five steering emitters hold at low impedance (about 5 ohm at 5 mA).
.subckt vga_in_load n vss vcol
* Biased input: Nx = 5 at 5 mA, half of the 10 mA tail.
XQB vcol n eb vss npn13G2 Nx=5 selft=0
XREB eb tb vss rsil w=10u l=3.34u
* The tail: a 5 mA bench source with 10 kohm of source impedance, and the virtual ground.
IB tb vss dc 5m
RIB tb vss 10k
CB tb vss 100p
* Idle input: the same device with its tail switched to the other VGA. Its emitter node keeps
* about 0.7 uA through 1 Mohm, standing in for the off tail switch's leakage; its capacitance
* is the junctions' alone.
XQI vcol n ei vss npn13G2 Nx=5 selft=0
XREI ei ti vss rsil w=10u l=3.34u
RI ti vss 1meg
CI ti vss 100p
.ends vga_in_load
