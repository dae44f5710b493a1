# Pin access before global routing

# Ask for one access point a pin, not three. On sky130hd the default tripled the CPU time of pin
# access and of each routing pass, and detailed routing then reuses these points.
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}
