*******************************************************************************
* hdr_slow_cold.spice  Corner slow_cold for stand-alone runs
*******************************************************************************
* ss, wcs passives and HBT, 2.375 V, 1.08 V, -40 C
* .spiceinit must set sourcepath to the kit's ngspice models folder
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp -40
.param vdd=2.375
.param vdd_logic=1.08
