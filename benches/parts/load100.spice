*******************************************************************************
* load100.spice  Next stage's input, 100 ohm differential
*******************************************************************************
* Floating, so the followers' DC sees no load. Each side's 30 fF is a degenerated Nx = 4
* npn13G2 input at a few mA plus the short run to it.
.subckt load100 outp outn
RL  outp outn 100
CLP outp 0    30f
CLN outn 0    30f
.ends load100
