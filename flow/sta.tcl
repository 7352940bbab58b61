# DESIGN
foreach library $::env(STA_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(STA_NETLIST)
link_design txlogic
set_cmd_units -time ps -capacitance fF

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
if {$::env(STA_SPEF) ne ""} {
  read_spef $::env(STA_SPEF)
}

set reports $::env(STA_REPORTS)
set data_ports [get_ports {d[*]}]
set expanded {-format full_clock_expanded -digits 3}
set exact {-format full_clock_expanded -digits 6}

check_setup -verbose > $reports/check_setup.rpt

# PATHS FOR THE DERATE
# The worst d path of each kind, reported before and after the derate, shows
# the factor that was applied to the launch clock and the data path. Six
# digits keep the factor's rounding far below a hundredth of a percent.
set derate_paths {}
foreach delay {max min} {
  set worst [lindex [find_timing_paths -path_delay $delay -to $data_ports] 0]
  if {$worst eq ""} {
    error "no $delay path reaches d"
  }
  lappend derate_paths $delay [get_property $worst startpoint] [get_property $worst endpoint]
}

foreach {delay start end} $derate_paths {
  report_checks -path_delay $delay -through $start -to $end {*}$exact > $reports/underated_$delay.rpt
}

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

foreach {delay start end} $derate_paths {
  report_checks -path_delay $delay -through $start -to $end {*}$exact > $reports/derated_$delay.rpt
}

# DERATED FIGURES
report_worst_slack -max -digits 3 > $reports/worst_max.rpt
report_worst_slack -min -digits 3 > $reports/worst_min.rpt
report_checks -path_delay max -group_path_count 5 -digits 3 > $reports/paths_max.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > $reports/paths_min.rpt

foreach delay {max min} {
  report_checks -path_delay $delay -to $data_ports -group_path_count 8 -endpoint_path_count 1 \
    {*}$expanded > $reports/d_$delay.rpt
}

report_net -digits 3 clk2g > $reports/clk2g_net.rpt
set count [open $reports/cells.rpt w]
puts $count "cells [llength [get_cells *]]"
close $count
