#-----------------------------------------------------------------------
# tiehilo.tcl   tiehilo layout, tie-high and tie-low outputs
#-----------------------------------------------------------------------

set width 2.40
kadet::frame tiehilo $width

# devices
set items {c g c g c}
set ncols [kadet::diffusion n 0.46 $items]
set pcols [kadet::diffusion p 0.46 $items]

# low node: diode N0 and the gate of P1
kadet::crossing 0.48 0.33 0.93
set column [lindex $ncols 0]
kadet::column_metal $column [expr {[lindex $column 1] - 0.05}] [kadet::pad_y n]
kadet::pad_link n 0.40 0.69

# high node: diode P0 and the gate of N1
kadet::crossing 1.63 1.31 1.78
set column [lindex $pcols 2]
kadet::column_metal $column [kadet::pad_y p] [expr {[lindex $column 2] + 0.05}]

# sources to rails
kadet::to_rail n [lindex $ncols 1]
kadet::to_rail p [lindex $pcols 1]

# outputs
set lo [lindex $ncols 2]
set hi [lindex $pcols 0]
kadet::cover $lo
kadet::cover $hi
set high [kadet::landing 0.48 [expr {[lindex $hi 0] + 0.08}] 3.90]
set low  [kadet::landing 1.92 [expr {[lindex $lo 0] + 0.08}] 0.60]

# tap islands
kadet::island p 1.055
kadet::island n 1.055

# pins
kadet::pin HI {*}$high 1 output
kadet::pin LO {*}$low 2 output
kadet::rail_pins $width 3 4
