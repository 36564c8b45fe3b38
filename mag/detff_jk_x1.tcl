#-----------------------------------------------------------------------
# detff_jk_x1.tcl   detff_jk_x1 layout, single-latch pulsed DETFF
#-----------------------------------------------------------------------

set width 12.96
kadet::frame detff_jk_x1 $width

# XOR and transmission gate widths, M8 set on the extracted netlist
set m7_width   0.30
set m8_width   0.32
set m9_width   0.80
set m10_width  0.70
set m11_width  0.80
set m12_width  0.75

# Metal1 over a column that carries a strap via, reaching at least the
# row's inner track, so that a narrow device still meets M1.d.
proc via_column {type column} {
    lassign $column x bottom top
    if {$type eq "n"} {
        kadet::column_metal $column [expr {$bottom - 0.05}] [expr {max($top + 0.05, 1.07)}]
    } else {
        kadet::column_metal $column [expr {min($bottom - 0.05, 3.97)}] [expr {$top + 0.05}]
    }
}

#-----------------------------------------------------------------------
# Delay chain I7 to I10
#-----------------------------------------------------------------------

lassign [kadet::delay_chain 0.80 {0.80 1.08 0.30 0.45 0.30 1.08 0.80 0.45}] ck n1 n2 n3 n4

#-----------------------------------------------------------------------
# Pass-transistor XOR M7 to M10
#-----------------------------------------------------------------------

# CK gates M9 and M8 on the left and n1 gates M7 and M10 on the right.
# The n1 pads sit 0.17 left of the right column, so that the pulse
# buffer's P pad fits between them and PB.
lassign [kadet::stepped n 5.21 $m9_width $m7_width] nxor ngates
lassign [kadet::stepped p 5.21 $m8_width $m10_width] pxor
set left  [expr {[lindex $nxor 0 0] + 0.08}]
set right [expr {[lindex $nxor 2 0] + 0.08}]
set n1gate [expr {$right - 0.17}]

kadet::crossing $left 5.21 [expr {[lindex $ngates 0] + 0.13}]
kadet::crossing $n1gate [lindex $ngates 1] [expr {$n1gate + 0.15}]
set p [kadet::drain_bar [lindex $nxor 1] [lindex $pxor 1]]

foreach index {0 2} {
    via_column n [lindex $nxor $index]
    via_column p [lindex $pxor $index]
}

kadet::xor_straps $n1 $n3 $n4 $left $right $n1gate

#-----------------------------------------------------------------------
# Pulse buffers I19 and I20
#-----------------------------------------------------------------------

# One strip with a shared source: PB on the left column, PP on the
# right.  P's pads stand left of the strip, and PB's pads sit beside
# I20's gate, 0.18 clear of the PP bar.
set buffer_x 6.94
lassign [kadet::stepped n $buffer_x 0.80 0.50] nbuf nbufgates
lassign [kadet::stepped p $buffer_x 0.48 0.80] pbuf
kadet::to_rail n [lindex $nbuf 1]
kadet::to_rail p [lindex $pbuf 1]
set pb [kadet::drain_bar [lindex $nbuf 0] [lindex $pbuf 0]]
set pp [kadet::drain_bar [lindex $nbuf 2] [lindex $pbuf 2]]

# input P
set pgate [expr {$pb - 0.34}]
kadet::crossing $pgate [expr {$pgate - 0.15}] [expr {[lindex $nbufgates 0] + 0.13}]

# The band via stands 0.025 left of P's crossing bar, so that its metal
# keeps 0.18 from the PB bar.
kadet::strap band [list $p [expr {$pgate - 0.025}]]

# PB into I20
set pbpad [expr {$pp - 0.34}]
foreach type {n p} {
    kadet::pad $type $pbpad
    kadet::pad_link $type [expr {$pb - 0.08}] [expr {$pbpad + 0.08}]
}

#-----------------------------------------------------------------------
# Transmission gate M11, M12
#-----------------------------------------------------------------------

# M12's two fingers put A on both outer columns, and M11 lines up with
# the inner pair.  The outer A column joins the A bar on Metal2.
set tg_x [expr {[lindex $pbuf 2 0] + 0.16 + 0.07 + 0.21}]
set ptg [kadet::diffusion p $tg_x {c g c g c} $m12_width]
set ntg [kadet::diffusion n [expr {$tg_x + 0.51}] {c g c} $m11_width]
set tg_gates [kadet::gate_positions $tg_x {c g c g c}]
set tg_end [expr {[lindex $tg_gates 1] + 0.13}]
via_column p [lindex $ptg 0]
set dx [kadet::drain_bar [lindex $ntg 0] [lindex $ptg 1]]
set ax [kadet::drain_bar [lindex $ntg 1] [lindex $ptg 2]]

# PB runs on poly along the PMOS pad row, under the PP bar
kadet::poly_strap p [expr {$pbpad - 0.15}] $tg_end

# PP pad beside its bar, with poly under the D bar to M11
set pppad [expr {$pp + 0.14}]
kadet::pad n $pppad
kadet::pad_link n [expr {$pp - 0.08}] [expr {$pppad + 0.08}]
kadet::poly_strap n [expr {$pppad - 0.15}] $tg_end

# input D
set d [kadet::landing 9.12 $dx]

#-----------------------------------------------------------------------
# Latch I11
#-----------------------------------------------------------------------

set latch_x [expr {[lindex $ptg 2 0] + 0.16 + 0.07 + 0.21}]
set n11 [kadet::diffusion n $latch_x {c g c} 0.50]
set p11 [kadet::diffusion p $latch_x {c g c} 0.70]
kadet::to_rail n [lindex $n11 0]
kadet::to_rail p [lindex $p11 0]
set agate [expr {[lindex $n11 0 0] + 0.08}]
kadet::pad_pair $agate $latch_x [expr {[kadet::gate_positions $latch_x {c g c}] + 0.13}]
foreach type {n p} {
    kadet::pad_link $type [expr {$ax - 0.08}] [expr {$agate + 0.08}]
}
set b [kadet::drain_bar [lindex $n11 1] [lindex $p11 1]]

#-----------------------------------------------------------------------
# Feedback I12 and output I21
#-----------------------------------------------------------------------

# Both gates are on B, with one pad pair over the shared source.  B
# reaches it along the PMOS pad row only, which leaves room for a ptap
# island under the link.  I12's drains join A on Metal2.
set out_x [expr {[lindex $p11 1 0] + 0.16 + 0.07 + 0.21}]
lassign [kadet::stepped n $out_x 0.30 0.80] nout noutgates
lassign [kadet::stepped p $out_x 0.30 1.08] pout
kadet::to_rail n [lindex $nout 1]
kadet::to_rail p [lindex $pout 1]
via_column n [lindex $nout 0]
via_column p [lindex $pout 0]

set bgate [expr {[lindex $nout 1 0] + 0.08}]
kadet::crossing $bgate [lindex $noutgates 0] [expr {[lindex $noutgates 1] + 0.13}]
kadet::pad_link p [expr {$b - 0.08}] [expr {$bgate + 0.08}]

set feedback [expr {[lindex $nout 0 0] + 0.08}]
kadet::strap n0 [list $ax $feedback]
kadet::strap p0 [list [expr {[lindex $ptg 0 0] + 0.08}] $ax $feedback]

# output Q
set qx [kadet::drain_bar [lindex $nout 2] [lindex $pout 2]]
set q [kadet::landing 12.48 $qx]

#-----------------------------------------------------------------------
# Tap islands, inner net labels and pins
#-----------------------------------------------------------------------

foreach {kind x} {p 3.40  n 3.40  n 8.62  p 11.245} {
    kadet::island $kind $x
}

foreach {name x y} [list n1 $n1 1.95 n2 $n2 2.38 n3 $n3 2.38 n4 $n4 2.38 \
                        p $p 2.38 pb $pb 2.38 pp $pp 2.38 a $ax 2.38 b $b 2.38] {
    kadet::net_label $name $x $y
}

kadet::pin D {*}$d 1 input
kadet::pin CK {*}$ck 2 input
kadet::pin Q {*}$q 3 output
kadet::rail_pins $width 4 5
