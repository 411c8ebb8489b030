###############################################################################
# sta.tcl  Slack and antenna check of the routed block
###############################################################################
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

#---- constraints -------------------------------------------------------------
# A slack read on a partly constrained block would look better than it is.
if {![check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks]} {
  error "sta: check_setup found unconstrained or unclocked points"
}
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3

#---- figures -----------------------------------------------------------------
foreach {name kind} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack_cmd $kind]
  if {abs($slack) > 1e-6} {
    error "sta: no $kind path was timed (worst slack $slack s)"
  }
  puts "$name = [format %.4f [expr {$slack * 1e9}]]"
}
puts "antenna_nets = [check_antennas]"
