#-----------------------------------------------------------------------
# buf_x4.tcl   buf_x4 layout, two-finger input PMOS, x4 output
#-----------------------------------------------------------------------

set width 4.32
kadet::frame buf_x4 $width

# devices
# The second input PMOS finger fills the gap that the NMOS row needs
# between its two stages, so both rows keep the same columns.
set ninput  [kadet::diffusion n 0.46 {c g c}]
set noutput [kadet::diffusion n 1.48 {c g c g c g c g c}]
set prow    [kadet::diffusion p 0.46 {c g c g c g c g c g c g c}]
set gates   [kadet::gate_positions 1.48 {c g c g c g c g c}]

# input A
kadet::crossing 0.48 0.33 0.93
kadet::poly_strap p 0.33 1.44
set a [kadet::landing 0.48]

# internal node to the output gates
set x [kadet::drain_bar [lindex $ninput 1] [lindex $prow 1]]
kadet::pad_pair 1.77 1.62 [expr {[lindex $gates end] + 0.13}]
foreach type {n p} {
    kadet::pad_link $type [expr {$x - 0.08}] 1.85
}

# sources to rails
foreach column [list [lindex $ninput 0] {*}[lmap index {0 2 4} {lindex $noutput $index}]] {
    kadet::to_rail n $column
}
foreach index {0 2 4 6} {
    kadet::to_rail p [lindex $prow $index]
}

# output X
set left  [kadet::drain_bar [lindex $noutput 1] [lindex $prow 3]]
set right [kadet::drain_bar [lindex $noutput 3] [lindex $prow 5]]
set x [kadet::landing 2.88 [list $left $right]]

# tap islands
kadet::island p 3.60
kadet::island n 3.60

# pins
kadet::pin A {*}$a 1 input
kadet::pin X {*}$x 2 output
kadet::rail_pins $width 3 4
