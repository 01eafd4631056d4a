# Pins of the phase generator's block, placed for the macro

# Each centre is the track of make_tracks.tcl nearest to the macro's wish
# (Metal2 every 0.48 um, Metal3 every 0.42 um), so the router reaches the pin
# on the grid. Phases on the north edge at 95, 103, 111 and 119 um.
foreach {pin x} {ph[0] 95.04 ph[1] 103.2 ph[2] 110.88 ph[3] 119.04} {
  place_pin -pin_name $pin -layer Metal2 -location [list $x 130] -pin_size {0.2 0.72} \
    -force_to_die_boundary
}

# Clock, reset and enable on the west edge at 70, 60 and 50 um
foreach {pin y} {clk4 70.14 rst_n 60.06 en 49.98} {
  place_pin -pin_name $pin -layer Metal3 -location [list 0 $y] -pin_size {0.72 0.2} \
    -force_to_die_boundary
}
