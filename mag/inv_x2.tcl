#-----------------------------------------------------------------------
# inv_x2.tcl   inv_x2 layout, two-finger inverter
#-----------------------------------------------------------------------

set width 2.40
kadet::frame inv_x2 $width

# devices
set items {c g c g c}
set ncols [kadet::diffusion n 0.46 $items]
set pcols [kadet::diffusion p 0.46 $items]
set gates [kadet::gate_positions 0.46 $items]

# input A
kadet::crossing 0.48 0.33 [expr {[lindex $gates end] + 0.13}]
set a [kadet::landing 0.48]

# sources to rails
foreach index {0 2} {
    kadet::to_rail n [lindex $ncols $index]
    kadet::to_rail p [lindex $pcols $index]
}

# output Y
set x [kadet::drain_bar [lindex $ncols 1] [lindex $pcols 1]]
set y [kadet::landing 0.96 $x]

# tap islands
kadet::island p 1.84
kadet::island n 1.84

# pins
kadet::pin A {*}$a 1 input
kadet::pin Y {*}$y 2 output
kadet::rail_pins $width 3 4
