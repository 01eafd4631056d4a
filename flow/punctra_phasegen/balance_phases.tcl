# Phase outputs of equal strength
#
# The next-state logic reads ph0 to ph2 but not ph3, and with those loads on
# the registers' outputs ph3 left 150 ps ahead of the others at slow. We move
# the loads behind the port buffers, so each register drives one buffer alone.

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
