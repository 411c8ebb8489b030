* header for stand-alone runs, corner slow_cold: ss, wcs passives and HBT, 2.375 V, 1.08 V, -40 C
* (set ngspice's sourcepath to $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models in .spiceinit)
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp -40
.param vdd=2.375
.param vdd_logic=1.08
