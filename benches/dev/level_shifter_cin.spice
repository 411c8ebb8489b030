* level_shifter_cin: input charge of one level shifter (not a signoff bench)
*******************************************************************************
* level_shifter_cin.spice  Input capacitance of one level shifter
*******************************************************************************
* The charge drawn from an ideal source over one full edge, divided by vdd_logic, is the load
* that a logic output sees, Miller charge included. The outputs carry 20 fF each.
.include benches/dev/hdr_tt.spice
.include circuits/level_shifter.spice

VDDLS vdd_ls 0 dc {vdd}
VDDL  vddl   0 dc {vdd_logic}
VA    a      0 pulse(0 {vdd_logic} 1n 100p 100p 4n 10n)
XLS   a vddl vdd_ls 0 y yb level_shifter
CY    y  0 20f
CYB   yb 0 20f

.meas tran q_rise integ i(VA) from=0.9n to=3n
.meas tran q_fall integ i(VA) from=5n to=7.5n
.meas tran cin_rise_ff param='-q_rise / vdd_logic * 1e15'
.meas tran cin_fall_ff param='q_fall / vdd_logic * 1e15'

.tran 1p 8n
.end
