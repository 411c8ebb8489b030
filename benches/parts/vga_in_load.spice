* vga_in_load: what one PPF output node sees of the VGA core (bench part, outside the IP).
* One biased VGA input and one idle one: each PPF node carries one base of the enabled VGA of
* its pair (I+ or I-, Q+ or Q-) and one of the disabled one (architecture, section 1).
* Half-circuit of each degenerated pair: the pair's common emitter node is a virtual ground for
* the differential signal the PPF delivers, so each half ends in a large capacitor there.
* The collector goes to vcol, the steering node's voltage (about vhi - V_BE, 1.3 V at tt),
* which the five steering emitters hold at low impedance (about 6 ohm at 4 mA).
.subckt vga_in_load n vss vcol
* Biased input: npn13G2 Nx = 4 at 4 mA (half of the 8 mA tail), under its 12 mA limit.
XQB vcol n eb vss npn13G2 Nx=4
* External degeneration about 3 ohm (64 um wide, 0.5 um long: 2.0 + 1.1 ohm of heads), beside
* the model's own 7.13 ohm x 4/Nx emitter resistance (architecture, section 3).
XREB eb tb vss rppd w=64u l=0.5u
* The tail: a 4 mA bench source with 10 kohm of source impedance, and the virtual ground.
IB tb vss dc 4m
RIB tb vss 10k
CB tb vss 100p
* Idle input: the same device with its tail switched to the other VGA. Its emitter node keeps
* about 0.7 uA through 1 Mohm, standing in for the off tail switch's leakage and keeping the
* VBIC self-heating node out of a zero-current stall; its capacitance is the junctions' alone.
XQI vcol n ei vss npn13G2 Nx=4
XREI ei ti vss rppd w=64u l=0.5u
RI ti vss 1meg
CI ti vss 100p
.ends vga_in_load
