# The stage's pin access looks for three access points on every pin, which took about four
# minutes for the 11,000 instances of this block on two cores. One point on each pin is enough
# on these cells and takes under a minute, so the command is wrapped with that option.
if {[info procs stock_pin_access] eq ""} {
  rename pin_access stock_pin_access
  proc pin_access {args} {
    stock_pin_access -min_access_points 1 {*}$args
  }
}
