*******************************************************************************
* hdr_rc_bcs.spice  Corner rc_bcs for stand-alone runs
*******************************************************************************
* typical MOS and HBT, best-case rppd and MIM (low R, low C), 2.5 V, 27 C
* .spiceinit must set sourcepath to the kit's ngspice models folder
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=2.5
.param vdd_logic=1.2
