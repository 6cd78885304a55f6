# The stock step calls pin_access with no count of access points
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}
