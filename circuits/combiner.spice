* combiner: the summing-node loads and the emitter followers into the next stage.
* Ports: outp outn (summing nodes), rfop rfon (to the 100 ohm differential next stage),
*        vdd vss, ibias_ef (gate line of the bias block's 100 uA reference), vcas (its
*        cascode gate line)
.subckt combiner outp outn rfop rfon vdd vss ibias_ef vcas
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
* 8 mA sinks: the bias block's reference stack at 80x (80 fingers of 10 um / 0.5 um).
* The cascode and the tail-switch replica hold the lower device at the reference's V_DS
* (uncascoded at 1.4 V they ran 8.1 to 8.7 mA).
XMEPK rfop vcas kep vss sg13_hv_nmos w=800u l=0.5u ng=80 ad=152p as=155p pd=830u ps=851u
XMENK rfon vcas ken vss sg13_hv_nmos w=800u l=0.5u ng=80 ad=152p as=155p pd=830u ps=851u
XMEPW kep vdd sep vss sg13_hv_nmos w=160u l=0.45u ng=16 ad=30.4p as=33.4p pd=166u ps=187u
XMENW ken vdd sen vss sg13_hv_nmos w=160u l=0.45u ng=16 ad=30.4p as=33.4p pd=166u ps=187u
XMEP sep ibias_ef vss vss sg13_hv_nmos w=800u l=0.5u ng=80 ad=152p as=155p pd=830u ps=851u
XMEN sen ibias_ef vss vss sg13_hv_nmos w=800u l=0.5u ng=80 ad=152p as=155p pd=830u ps=851u
* Output wires to the macro pins, about 100 um: 15 fF.
XCWP rfop vss cparasitic c=15f
XCWN rfon vss cparasitic c=15f
.ends combiner
