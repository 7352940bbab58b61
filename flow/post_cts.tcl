# CLOCK ROOT
# The tree builder puts its root buffer at the core's centre, which leaves the
# clk2g wire alone at 1.16 fF of the budget's 2 fF clk2out_load. The root is
# therefore moved to the core's left edge level with the middle of the die,
# beside the clk2g pin that pins.tcl places there, and legalised below.
set block [ord::get_db_block]
set loads [[$block findNet clk2g] getITerms]
if {[llength $loads] != 1} {
  error "clk2g drives [llength $loads] pins, where the tree's root alone was expected"
}
set root [[lindex $loads 0] getInst]
set die [$block getDieArea]
set middle [expr {([$die yMin] + [$die yMax]) / 2}]
$root setLocation [[$block getCoreArea] xMin] [expr {$middle - [[$root getMaster] getHeight] / 2}]
$root setPlacementStatus PLACED

# TIMING ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(RUN_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
