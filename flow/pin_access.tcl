###############################################################################
# pin_access.tcl  One access point a pin before global routing
###############################################################################
# The stock global route script asks for pin access with the default of three points a pin,
# which takes 25 s of CPU time on these cells. One point a pin, as the detailed router gets from
# DETAILED_ROUTE_ARGS, takes a tenth of that, and the block still routes clean.
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}
