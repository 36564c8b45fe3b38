#-----------------------------------------------------------------------
# buf_x4.tcl   buf_x4 layout, x1 input stage and x4 output stage
#-----------------------------------------------------------------------

set width 4.32
kadet::frame buf_x4 $width

# input stage
set items1 {c g c}
set n1 [kadet::diffusion n 0.46 $items1 0.51 1.31]
set p1 [kadet::diffusion p 0.46 $items1 3.45 4.53]
kadet::gate n 0.80 0.51 1.31
kadet::gate p 0.80 3.45 4.53

# output stage
set items2 {c g c g c g c g c}
set n2 [kadet::diffusion n 1.48 $items2 0.51 1.31]
set p2 [kadet::diffusion p 1.48 $items2 3.45 4.53]
set gates {}
foreach x [kadet::row_positions 1.48 $items2] item $items2 {
    if {$item eq "g"} {lappend gates $x}
}
foreach x $gates {
    kadet::gate n $x 0.51 1.31
    kadet::gate p $x 3.45 4.53
}

# input A
kadet::crossing 0.48 0.33 0.93

# internal node to the output gates
set last [expr {[lindex $gates end] + 0.13}]
kadet::pad_pair 1.28 1.13 $last
kadet::bar 1.12 [expr {[lindex $n1 1 1] - 0.05}] [expr {[lindex $p1 1 2] + 0.05}]

# sources to rails
foreach column [list [lindex $n1 0] [lindex $n2 0] [lindex $n2 2] [lindex $n2 4]] {
    kadet::column_metal $column 0.0 [expr {[lindex $column 2] + 0.05}]
}
foreach column [list [lindex $p1 0] [lindex $p2 0] [lindex $p2 2] [lindex $p2 4]] {
    kadet::column_metal $column [expr {[lindex $column 1] - 0.05}] 5.04
}

# output X
set xs {}
foreach index {1 3} {
    set x [expr {[lindex $n2 $index 0] + 0.08}]
    kadet::bar $x [expr {[lindex $n2 $index 1] - 0.05}] [expr {[lindex $p2 $index 2] + 0.05}]
    lappend xs $x
}
kadet::rect metal1 [expr {[lindex $xs 0] - 0.08}] 2.30 [expr {[lindex $xs 1] + 0.08}] 2.46

# tap islands
kadet::island p 1.70
kadet::island n 1.70

# pins
kadet::pin A 0.40 1.40 0.56 3.29 1 input
set x [lindex $xs 0]
kadet::pin X [expr {$x - 0.08}] 1.40 [expr {$x + 0.08}] 3.29 2 output
kadet::rail_pins $width 3 4
