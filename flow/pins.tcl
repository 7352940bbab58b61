# PINS
# clk2g takes the middle of the left edge, the nearest point to the root of the
# clock tree at the core's centre, so that its wire stays inside the budget's
# clk2out_load. d leaves on the same edge, towards the serializer.
set die [ord::get_die_area]
set middle [expr {([lindex $die 1] + [lindex $die 3]) / 2.0}]
set_io_pin_constraint -pin_names {clk2g} -region "left:[expr {$middle - 0.5}]-[expr {$middle + 0.5}]"
set_io_pin_constraint -pin_names [lmap bit {0 1 2 3 4 5 6 7} {format "d\[%d\]" $bit}] -region "left:*"
