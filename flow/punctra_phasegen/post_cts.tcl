# Timing repair once the tree is built, with propagated clocks

set ::clock_tree_built 1

# Clock buffers out
#
# The gate drives its four registers well on its own, and every clock buffer
# leaks in standby. remove_buffers removes every buffer of the block when it
# finds none of the names it gets, so it runs only on names of the tree.
set tree {}
foreach cell [get_cells -quiet clkbuf_*] {
  lappend tree [get_full_name $cell]
}
if {[llength $tree] > 0} {
  remove_buffers {*}$tree
}
set gated [get_nets -of_objects [get_pins clock_gate/GCLK]]
set sinks [get_pins -of_objects $gated -filter "direction == input"]
if {[llength $sinks] != 4} {
  error "the clock gate drives [llength $sinks] pins, expected the four registers"
}

source $::env(PHASEGEN_SDC)
repair_timing_helper
detailed_placement
