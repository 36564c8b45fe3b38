#-----------------------------------------------------------------------
# tiehilo.tcl   tiehilo layout, tie-high and tie-low outputs
#-----------------------------------------------------------------------

set width 2.40
kadet::frame tiehilo $width

# devices
set items {c g c g c}
set ncols [kadet::diffusion n 0.46 $items 0.51 1.31]
set pcols [kadet::diffusion p 0.46 $items 3.45 4.53]
foreach x {0.80 1.31} {
    kadet::gate n $x 0.51 1.31
    kadet::gate p $x 3.45 4.53
}

# low node: diode N0 and the gate of P1
kadet::crossing 0.48 0.33 0.93
kadet::column_metal [lindex $ncols 0] [expr {[lindex $ncols 0 1] - 0.05}] 1.45
kadet::rect metal1 0.40 1.29 0.69 1.66

# high node: diode P0 and the gate of N1
kadet::crossing 1.63 1.31 1.78
kadet::column_metal [lindex $pcols 2] 3.24 [expr {[lindex $pcols 2 2] + 0.05}]

# sources to rails
kadet::column_metal [lindex $ncols 1] 0.0 [expr {[lindex $ncols 1 2] + 0.05}]
kadet::column_metal [lindex $pcols 1] [expr {[lindex $pcols 1 1] - 0.05}] 5.04

# outputs
set lo [lindex $ncols 2]
set hi [lindex $pcols 0]
kadet::column_metal $lo [expr {[lindex $lo 1] - 0.05}] [expr {[lindex $lo 2] + 0.05}]
kadet::column_metal $hi [expr {[lindex $hi 1] - 0.05}] [expr {[lindex $hi 2] + 0.05}]

# tap islands
kadet::island p 1.055
kadet::island n 1.055

# pins
kadet::pin HI [lindex $hi 0] [expr {[lindex $hi 1] - 0.05}] [expr {[lindex $hi 0] + 0.16}] [expr {[lindex $hi 2] + 0.05}] 1 output
kadet::pin LO [lindex $lo 0] [expr {[lindex $lo 1] - 0.05}] [expr {[lindex $lo 0] + 0.16}] [expr {[lindex $lo 2] + 0.05}] 2 output
kadet::rail_pins $width 3 4
