# The flow script writes the interface budget ahead of this text as clkrx,
# d_early and d_late (ps, against clk2p), from spice/interface.sp.

# CLOCKS
set clk_period 500
set wclk_period [expr {4 * $clk_period}]

create_clock -name clk2g -period $clk_period [get_ports clk2g]
set_clock_latency -source $clkrx [get_clocks clk2g]

# The slice's clk2p pin, against which the budget gives the d window. It has no
# latency, so the clkrx delay is counted once, in clk2g's source latency.
create_clock -name clk2p -period $clk_period

# On the port, after the gate that follows the divider's flop: a generated
# clock on the flop's own output stops the tree builder.
create_generated_clock -name wclk -source [get_ports clk2g] -divide_by 4 [get_ports wclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {clk2g wclk}]
}

# DRIVERS AND LOADS
# clk2g is the clkrx output, whose delay into this pin is the budget's latency,
# so the port takes only an edge (20 ps, estimated) and no driving cell. Every
# output drives about 1 fF: a first-stage latch input, a code switch or the
# user's side, with its wire.
set_input_transition 20 [get_ports clk2g]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 1.0 [all_outputs]

# SERIALIZER DATA
set data_ports [get_ports {d[*]}]
set_output_delay -clock clk2p -max [expr {$clk_period - $d_late}] $data_ports
set_output_delay -clock clk2p -min [expr {-$d_early}] $data_ports

# REGISTER INTERFACE
# The user's side keeps half of the wclk period for its own flops and wire,
# each way.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] word[*]}]
set read_ports [get_ports {prdata[*] pslverr}]
set_input_delay -clock wclk -max [expr {0.5 * $wclk_period}] $apb_inputs
set_input_delay -clock wclk -min 0 $apb_inputs
set_output_delay -clock wclk -max [expr {0.5 * $wclk_period}] $read_ports
set_output_delay -clock wclk -min 0 $read_ports

# The user's side launches on wclk, and the registers and the gearbox take
# these inputs only on the tick, at the clk2g edge that raises wclk one wclk
# period later. Hold stays at the launching edge.
set_multicycle_path -setup 4 -from [get_clocks wclk] -to [get_clocks clk2g]
set_multicycle_path -hold -end 3 -from [get_clocks wclk] -to [get_clocks clk2g]

# prdata and pslverr leave flops that load on the tick ending a setup phase, one
# wclk period ahead of the edge at which the user's side samples them, and that
# never change at that edge. Hold is checked against the sampling edge one wclk
# period before the load.
set_multicycle_path -setup -start 4 -from [get_clocks clk2g] -to $read_ports
set_multicycle_path -hold -start 7 -from [get_clocks clk2g] -to $read_ports

# DUTY LOOP SUM
# The trips load on a tick and the loop takes their sum on the next one. Should
# these names stop matching, the sum is timed in one cycle and fails.
set trips [get_cells -quiet {duty.trips*}]
set sum_ends [get_cells -quiet {duty.code* duty.result* duty.failed*}]
if {[llength $trips] && [llength $sum_ends]} {
  set_multicycle_path -setup 4 -from $trips -to $sum_ends
  set_multicycle_path -hold 3 -from $trips -to $sum_ends
}

# ASYNCHRONOUS INPUTS
# decision passes a two-flop synchronizer. rst_n clears the flops at once and
# is released through the reset synchronizer, whose own path is timed.
set_false_path -from [get_ports {rst_n decision}]

# SLICE CODES
# Slow levels and strobes into the slice. The sequencer waits 8 ns after a
# write, and the duty loop strobes 16 wclk cycles after a code and reads the
# decision through its synchronizer.
set_false_path -to [get_ports {pre[*] post[*] tail[*] cm[*] dcc[*] en swap strobe}]
