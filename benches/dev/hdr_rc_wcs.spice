*******************************************************************************
* hdr_rc_wcs.spice  Corner rc_wcs for stand-alone runs
*******************************************************************************
* typical MOS and HBT, worst-case rppd and MIM (high R, high C), 2.5 V, 27 C
* .spiceinit must set sourcepath to the kit's ngspice models folder
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=2.5
.param vdd_logic=1.2
