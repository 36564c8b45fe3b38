#-----------------------------------------------------------------------
# detff_pe_x1.tcl   detff_pe_x1 layout, pulsed DETFF
#-----------------------------------------------------------------------

set width 12.48
kadet::frame detff_pe_x1 $width

# Nets cross between the strips on Metal2 straps where a Metal1 bar
# would cut another net off.  The XOR's inputs come from both ends of
# the delay chain, and its sources swap rows.

#-----------------------------------------------------------------------
# Delay chain I13 to I16
#-----------------------------------------------------------------------

lassign [kadet::delay_chain 1.00 {0.80 1.08 0.30 0.45 0.30 1.08 0.80 0.45}] ck n1 n2 n3 n4

#-----------------------------------------------------------------------
# Pass-transistor XOR M13 to M16
#-----------------------------------------------------------------------

# CK gates M15 and M14 on the left and n1 gates M13 and M16 on the
# right, while n3 and n4 reach the sources from the chain on Metal2.
lassign [kadet::stepped n 5.41 0.80 0.30] nxor ngates
lassign [kadet::stepped p 5.41 0.36 0.70] pxor
set left  [expr {[lindex $nxor 0 0] + 0.08}]
set right [expr {[lindex $nxor 2 0] + 0.08}]

kadet::crossing $left 5.41 [expr {[lindex $ngates 0] + 0.13}]
kadet::crossing $right [lindex $ngates 1] [expr {$right + 0.15}]
set p [kadet::drain_bar [lindex $nxor 1] [lindex $pxor 1]]

kadet::cover [lindex $nxor 0]
kadet::column_metal [lindex $nxor 2] 0.53 1.07
kadet::column_metal [lindex $pxor 0] 3.97 4.51
kadet::cover [lindex $pxor 2]

kadet::xor_straps $n1 $n3 $n4 $left $right $right

#-----------------------------------------------------------------------
# Pulse buffer I18
#-----------------------------------------------------------------------

set n18 [kadet::diffusion n 7.00 {c g c} 0.80]
set p18 [kadet::diffusion p 7.00 {c g c} 0.48]
kadet::to_rail n [lindex $n18 0]
kadet::to_rail p [lindex $p18 0]
kadet::crossing 7.15 7.00 7.47
kadet::strap band [list $p 7.15]
set pb [kadet::drain_bar [lindex $n18 1] [lindex $p18 1]]

#-----------------------------------------------------------------------
# Floating inverter M17, M18
#-----------------------------------------------------------------------

# PB's pads sit under its own bar, which leaves room for the middle
# tap islands between I18 and M17.
set n17 [kadet::diffusion n 8.02 {c g c g c} 0.77]
set p17 [kadet::diffusion p 8.02 {c g c g c} 1.08]
kadet::pad_pair 7.80 7.65 9.00
set b [kadet::drain_bar [lindex $n17 1] [lindex $p17 1]]
foreach index {0 2} {
    kadet::cover [lindex $n17 $index]
    kadet::cover [lindex $p17 $index]
}

# input D on the right source of M18
set dx [expr {[lindex $p17 2 0] + 0.08}]
kadet::bar $dx $kadet::landing_bottom [lindex $p17 2 2]
set d [kadet::landing 9.12 $dx]
kadet::strap p0 [list [expr {[lindex $p17 0 0] + 0.08}] $dx]

#-----------------------------------------------------------------------
# Inverter on B, M19 and M20
#-----------------------------------------------------------------------

set n20 [kadet::diffusion n 9.55 {c g c} 0.30]
set p19 [kadet::diffusion p 9.55 {c g c g c} 1.08]
kadet::to_rail n [lindex $n20 0]
kadet::to_rail p [lindex $p19 0]
kadet::to_rail p [lindex $p19 2]
set bgate [expr {[lindex $n20 0 0] + 0.08}]
kadet::crossing $bgate 9.55 10.53
kadet::strap ring [list $b $bgate]
set c [kadet::drain_bar [lindex $n20 1] [lindex $p19 1]]

#-----------------------------------------------------------------------
# Output stage I17
#-----------------------------------------------------------------------

set n17out [kadet::diffusion n 11.08 {c g c} 0.80]
set p17out [kadet::diffusion p 11.08 {c g c} 1.08]
kadet::to_rail n [lindex $n17out 0]
kadet::to_rail p [lindex $p17out 0]
kadet::pad_pair 11.23 11.08 11.55
foreach type {n p} {
    kadet::pad_link $type [expr {$c - 0.08}] 11.31
}
set qx [kadet::drain_bar [lindex $n17out 1] [lindex $p17out 1]]
set q [kadet::landing 11.52 $qx]
kadet::strap n0 [list [expr {[lindex $n17 0 0] + 0.08}] [expr {[lindex $n17 2 0] + 0.08}] $qx]

#-----------------------------------------------------------------------
# Tap islands, inner net labels and pins
#-----------------------------------------------------------------------

foreach x {3.30 8.19 12.15} {
    kadet::island p $x
    kadet::island n $x
}

foreach {name x y} [list n1 $n1 1.95 n2 $n2 2.38 n3 $n3 2.38 n4 $n4 2.38 \
                        p $p 2.38 pb $pb 2.38 b $b 2.38 c $c 2.38] {
    kadet::net_label $name $x $y
}

kadet::pin D {*}$d 1 input
kadet::pin CK {*}$ck 2 input
kadet::pin Q {*}$q 3 output
kadet::rail_pins $width 4 5
