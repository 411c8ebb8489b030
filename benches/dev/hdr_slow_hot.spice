* header for stand-alone runs, corner slow_hot: ss, wcs passives and HBT, 2.375 V, 1.08 V, 85 C
* (the kit's model files are found on ngspice's sourcepath; see build/blocks/NOTES.md)
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp 85
.param vdd=2.375
.param vdd_logic=1.08
