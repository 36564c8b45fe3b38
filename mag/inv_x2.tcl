#-----------------------------------------------------------------------
# inv_x2.tcl   inv_x2 layout, two-finger inverter
#-----------------------------------------------------------------------

set width 2.40
kadet::frame inv_x2 $width

# devices
set items {c g c g c}
set ncols [kadet::diffusion n 0.46 $items 0.51 1.31]
set pcols [kadet::diffusion p 0.46 $items 3.45 4.53]
set gates [lmap x [kadet::row_positions 0.46 $items] item $items {expr {$item eq "g" ? $x : [continue]}}]
foreach x $gates {
    kadet::gate n $x 0.51 1.31
    kadet::gate p $x 3.45 4.53
}

# input A
kadet::crossing 0.48 0.33 [expr {[lindex $gates end] + 0.13}]

# sources to rails
foreach column [list [lindex $ncols 0] [lindex $ncols 2]] {
    kadet::column_metal $column 0.0 [expr {[lindex $column 2] + 0.05}]
}
foreach column [list [lindex $pcols 0] [lindex $pcols 2]] {
    kadet::column_metal $column [expr {[lindex $column 1] - 0.05}] 5.04
}

# output Y
set drain [lindex $ncols 1]
set x [expr {[lindex $drain 0] + 0.08}]
kadet::bar $x [expr {[lindex $drain 1] - 0.05}] [expr {[lindex [lindex $pcols 1] 2] + 0.05}]

# tap islands
kadet::island p 1.84
kadet::island n 1.84

# pins
kadet::pin A 0.40 1.40 0.56 3.29 1 input
kadet::pin Y [expr {$x - 0.08}] 1.40 [expr {$x + 0.08}] 3.29 2 output
kadet::rail_pins $width 3 4
