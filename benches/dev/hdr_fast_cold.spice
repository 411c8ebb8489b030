*******************************************************************************
* hdr_fast_cold.spice  Corner fast_cold for stand-alone runs
*******************************************************************************
* ff, bcs passives and HBT, 2.625 V, 1.32 V, -40 C
* .spiceinit must set sourcepath to the kit's ngspice models folder
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp -40
.param vdd=2.625
.param vdd_logic=1.32
