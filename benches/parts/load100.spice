* load100: the next stage's input (bench part, outside the IP).
* 100 ohm differential, floating so that the emitter followers' DC sees no load from it, with
* 30 fF from each side to ground: one degenerated Nx = 4 npn13G2 input at a few mA (about 30 fF
* simulated on this kit at 4 mA with 3 ohm) plus the short on-chip run to it.
.subckt load100 outp outn
RL outp outn 100
CLP outp 0 30f
CLN outn 0 30f
.ends load100
