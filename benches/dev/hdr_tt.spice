*******************************************************************************
* hdr_tt.spice  Corner tt for stand-alone runs
*******************************************************************************
* typical models, 2.5 V, 1.2 V, 27 C
* .spiceinit must set sourcepath to the kit's ngspice models folder
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=2.5
.param vdd_logic=1.2
