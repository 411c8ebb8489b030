* combiner: the summing-node loads and the emitter followers into the next stage.
* Ports: outp outn (summing nodes), rfop rfon (to the 100 ohm differential next stage),
*        vdd vss, ibias_ef (gate line of the bias block's 100 uA reference diode)
.subckt combiner outp outn rfop rfon vdd vss ibias_ef
* Load resistors, 40 ohm a side (rppd 13 um x 1.5 um; 45 ohm at l = 2 um in a dev run, heads
* included): with the VGA's 16.8 ohm emitter this is the gain of +7.6 dB at full word
* (architecture, gain budget); the DC drop stays under 0.3 V at the 5.7 mA of a 45 deg state.
XRLP vdd outp vss rppd w=13u l=1.7u
XRLN vdd outn vss rppd w=13u l=1.7u
* Emitter followers, Nx = 10 at 8 mA (0.8 mA per unit, near peak fT): into 50 ohm a side their
* 3.2 ohm (r_e) plus 2.9 ohm (internal re) lose about 1 dB. (The plan's 6 mA at Nx = 8 lost
* 2.0 dB at tt and 2.3 dB at slow_hot in the first cut's gain bench.)
XQEP vdd outp rfop vss npn13G2 Nx=10
XQEN vdd outn rfon vss npn13G2 Nx=10
* 8 mA sinks: 80 x the 100 uA reference (8 um / 0.5 um), same density.
XMEP rfop ibias_ef vss vss sg13_hv_nmos w=640u l=0.5u ng=64 ad=122p as=125p pd=664u ps=685u
XMEN rfon ibias_ef vss vss sg13_hv_nmos w=640u l=0.5u ng=64 ad=122p as=125p pd=664u ps=685u
* Output wires to the macro pins, about 100 um: 15 fF.
XCWP rfop vss cparasitic c=15f
XCWN rfon vss cparasitic c=15f
.ends combiner
