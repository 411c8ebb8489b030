###############################################################################
# constraint.sdc  Timing constraints of arivec_ctrl
###############################################################################
current_design arivec_ctrl

#---- clock -------------------------------------------------------------------
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

#---- derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#---- inputs ------------------------------------------------------------------
# The array controller launches code, trim and the reset release from its own registers on the
# same clock, across the die. Half the period is given to its clock-to-output and wire, and
# 0.3 ns is taken as the least, for hold.
set inputs [list {*}[get_ports code*] {*}[get_ports trim*] [get_ports rst_n]]
set_input_delay -max 2.5 -clock clk $inputs
set_input_delay -min 0.3 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

#---- outputs -----------------------------------------------------------------
# The level shifters are not clocked, so the outputs need only settle within the period. Each
# output drives a level shifter, whose input inverter and 32 um high-voltage pull-down take
# 81 fF at tt (benches/dev/level_shifter_cin.spice); 0.1 pF covers the wire.
set_output_delay -max 0.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.1 [all_outputs]
