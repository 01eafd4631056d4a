# Phase outputs of equal strength
#
# The next-state logic reads ph0 to ph2 but not ph3, so on the flops' Q the
# loads differ and ph3 left about 150 ps ahead of the others at slow, which
# eats into the drivers' break-before-make gap. We move every load off Q onto
# the port side of its port buffer, so each flop drives exactly one buffer,
# and make the port buffers strong enough that the logic they also drive
# shifts a phase by only a few ps.

foreach k {0 1 2 3} {
  set port_net [get_nets "ph\[$k\]"]
  set drivers [get_pins -of_objects $port_net -filter "direction == output"]
  if {[llength $drivers] != 1} {
    error "ph\[$k\] has [llength $drivers] drivers, expected its port buffer"
  }
  set buffer [get_cells -of_objects $drivers]
  set q_net [get_nets -of_objects [get_pins -of_objects $buffer -filter "direction == input"]]

  foreach pin [get_pins -of_objects $q_net -filter "direction == input"] {
    if {[get_cells -of_objects $pin] ne $buffer} {
      disconnect_pin $q_net $pin
      connect_pin $port_net $pin
    }
  }
  replace_cell $buffer $::env(PHASE_BUFFER)
}
