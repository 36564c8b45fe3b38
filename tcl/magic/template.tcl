#-----------------------------------------------------------------------
# template.tcl   KADET guard-ringed template painting procedures
#-----------------------------------------------------------------------

namespace eval kadet {
    variable height 5.04
    variable site   0.48

    # rails and rings
    variable rail_half     0.24
    variable ptap_rail     {-0.18 0.18}
    variable ptap_inner    {1.82 2.12}
    variable ntap_inner    {2.64 2.94}
    variable ntap_rail     {4.86 5.22}
    variable ptap_side     0.25
    variable ntap_side     0.15
    variable nwell_bottom  2.40
    variable nwell_top     5.46
    variable nwell_overhang 0.24

    # device and pad rows
    variable nmos_bottom   0.51
    variable nmos_top      1.31
    variable pmos_bottom   3.45
    variable pmos_top      4.53
    variable npad_y        1.53
    variable ppad_y        3.16

    # Via1 landings between the inner ring sides
    variable landing_bottom 2.235
    variable landing_top    2.525
    variable landing_half   0.13

    # rules used by the painters
    variable cut           0.16
    variable cut_space     0.18
    variable cut_enclosure 0.07
    variable cut_to_gate   0.11
    variable gate_length   0.13
    variable endcap        0.18
    variable pad_half      0.15
    variable metal_endcap  0.05
}

proc kadet::um {value} {
    return "[format %.3f $value]um"
}

proc kadet::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc kadet::erase_rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    erase $layer
}

#-----------------------------------------------------------------------
# Cell frame: boundary, rails, both tap rings and the well
#-----------------------------------------------------------------------

proc kadet::frame {name width} {
    variable height
    variable rail_half
    variable ptap_rail
    variable ptap_inner
    variable ntap_inner
    variable ntap_rail
    variable ptap_side
    variable ntap_side
    variable nwell_bottom
    variable nwell_top
    variable nwell_overhang

    # start from an empty cell even when a .mag of this name is on the path
    load $name -force
    box -100um -100um 100um 100um
    erase *
    erase labels
    drc off
    snap internal
    box 0 0 0 0

    box [um 0] [um 0] [um $width] [um $height]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite kadet_core
    property LEFsymmetry "X Y"

    # nwell
    rect nwell -$nwell_overhang $nwell_bottom [expr {$width + $nwell_overhang}] $nwell_top

    # ptap ring
    rect psd 0 [lindex $ptap_rail 0] $width [lindex $ptap_rail 1]
    rect psd 0 [lindex $ptap_inner 0] $width [lindex $ptap_inner 1]
    rect psd 0 [lindex $ptap_rail 0] $ptap_side [lindex $ptap_inner 1]
    rect psd [expr {$width - $ptap_side}] [lindex $ptap_rail 0] $width [lindex $ptap_inner 1]

    # ntap ring
    rect nsd 0 [lindex $ntap_inner 0] $width [lindex $ntap_inner 1]
    rect nsd 0 [lindex $ntap_rail 0] $width [lindex $ntap_rail 1]
    rect nsd 0 [lindex $ntap_inner 0] $ntap_side [lindex $ntap_rail 1]
    rect nsd [expr {$width - $ntap_side}] [lindex $ntap_inner 0] $width [lindex $ntap_rail 1]

    # rail contact rows
    kadet::tap_row psc $width 0.0
    kadet::tap_row nsc $width $height

    # rails
    rect metal1 0 -$rail_half $width $rail_half
    rect metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]
}

# Rail pins, numbered after the cell's signal pins.
proc kadet::rail_pins {width vdd_index vss_index} {
    variable height
    variable rail_half
    kadet::pin VDD 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}] $vdd_index inout power
    kadet::pin VSS 0 -$rail_half $width $rail_half $vss_index inout ground
}

# Contacts sit at site centres, so that the rows above and below, flipped
# or not, put theirs on exactly the same spots.  Any offset merges the
# two rows' cuts into short contact bars (CntB.a1, CntB.b).
proc kadet::tap_row {layer width y} {
    variable site
    variable cut
    set half [expr {$cut / 2.0}]
    for {set x [expr {$site / 2.0}]} {$x <= $width - $site / 2.0 + 1e-6} {set x [expr {$x + $site}]} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

#-----------------------------------------------------------------------
# Tap island on an inner ring side
#-----------------------------------------------------------------------

proc kadet::island {kind x} {
    variable ptap_inner
    variable ntap_inner
    variable cut
    if {$kind eq "p"} {
        set span $ptap_inner
        set layer psc
    } else {
        set span $ntap_inner
        set layer nsc
    }
    set y [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    set half [expr {$cut / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

#-----------------------------------------------------------------------
# Device rows
#-----------------------------------------------------------------------

# Bottom and top of the device Activ of row n or p.  A narrower device
# keeps its rail-side edge.
proc kadet::row {type {width ""}} {
    variable nmos_bottom
    variable nmos_top
    variable pmos_bottom
    variable pmos_top
    if {$type eq "n"} {
        if {$width ne ""} {
            return [list $nmos_bottom [expr {$nmos_bottom + $width}]]
        }
        return [list $nmos_bottom $nmos_top]
    }
    if {$width ne ""} {
        return [list [expr {$pmos_top - $width}] $pmos_top]
    }
    return [list $pmos_bottom $pmos_top]
}

proc kadet::pad_y {type} {
    variable npad_y
    variable ppad_y
    return [expr {$type eq "n" ? $npad_y : $ppad_y}]
}

# A row is a list of items from left to right: "c" a contact column,
# "g" a gate, "g:L" a gate of length L.  Returns the x of each item's
# left edge.
proc kadet::row_positions {x0 items} {
    variable cut
    variable cut_enclosure
    variable cut_to_gate
    set positions {}
    set x [expr {$x0 + $cut_enclosure}]
    set previous ""
    set length 0
    foreach item $items {
        set kind [string index $item 0]
        if {$previous eq "c" && $kind eq "g"} {
            set x [expr {$x + $cut + $cut_to_gate}]
        } elseif {$previous eq "g" && $kind eq "c"} {
            set x [expr {$x + $length + $cut_to_gate}]
        } elseif {$previous eq "g" && $kind eq "g"} {
            set x [expr {$x + $length + 0.18}]
        } elseif {$previous eq "" && $kind eq "g"} {
            set x [expr {$x + 0.23 - $cut_enclosure}]
        }
        lappend positions $x
        set previous $kind
        set length [item_length $item]
    }
    return $positions
}

# Gate length of a row item, or 0 for a contact column.
proc kadet::item_length {item} {
    variable gate_length
    if {[string index $item 0] ne "g"} {
        return 0
    }
    if {[regexp {^g:([0-9.]+)$} $item -> length]} {
        return $length
    }
    return $gate_length
}

# Diffusion of one row with its contact columns and gates.  Columns are
# stacked from the rail side, so that the inner end stays clear of the
# pad row.  Returns the columns as {x bottom top} from left to right.
proc kadet::diffusion {type x0 items {width ""}} {
    variable cut
    variable cut_enclosure

    lassign [row $type $width] y0 y1
    set positions [row_positions $x0 $items]
    set last [lindex $items end]
    set xlast [lindex $positions end]
    if {$last eq "c"} {
        set x1 [expr {$xlast + $cut + $cut_enclosure}]
    } else {
        set x1 [expr {$xlast + [item_length $last] + 0.23}]
    }
    rect [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x0 $y0 $x1 $y1

    set columns {}
    foreach item $items x $positions {
        if {[string index $item 0] eq "g"} {
            gate $type $x [item_length $item] $width
            continue
        }
        lappend columns [contact_column $type $x $width]
    }
    return $columns
}

# Two devices in series order {c g c g c} with the middle column shared
# and unequal widths.  Each gate keeps 0.07 from the other device's
# Activ edge, 0.03 more than a plain row gives, on both sides, so that
# an N and a P strip drawn from one x0 keep their columns aligned.
# Returns the three columns as {x bottom top} and the two gates' left
# edges.
proc kadet::stepped {type x0 left right} {
    variable cut
    variable cut_enclosure
    variable cut_to_gate
    variable gate_length

    set c0 [expr {$x0 + $cut_enclosure}]
    set g1 [expr {$c0 + $cut + $cut_to_gate}]
    set c1 [expr {$g1 + $gate_length + $cut_to_gate + 0.03}]
    set g2 [expr {$c1 + $cut + $cut_to_gate + 0.03}]
    set c2 [expr {$g2 + $gate_length + $cut_to_gate}]
    set x1 [expr {$c2 + $cut + $cut_enclosure}]
    set middle_left  [expr {$c1 - $cut_enclosure}]
    set middle_right [expr {$c1 + $cut + $cut_enclosure}]

    set layer [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set wide [expr {max($left, $right)}]
    lassign [row $type $left] y0 y1
    rect $layer $x0 $y0 $middle_right $y1
    lassign [row $type $right] y0 y1
    rect $layer $middle_left $y0 $x1 $y1
    gate $type $g1
    gate $type $g2

    set columns {}
    foreach x [list $c0 $c1 $c2] width [list $left $wide $right] {
        lappend columns [contact_column $type $x $width]
    }
    return [list $columns [list $g1 $g2]]
}

# Contact column at x in a device of the given width, stacked from the
# rail side.  Returns {x bottom top}.
proc kadet::contact_column {type x width} {
    variable cut
    variable cut_space
    variable cut_enclosure
    lassign [row $type $width] y0 y1
    set count [expr {int(($y1 - $y0 - 2 * $cut_enclosure + $cut_space + 1e-6) / ($cut + $cut_space))}]
    if {$count < 1} {
        error "a device $width wide holds no contact at x $x"
    }
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set ys {}
    for {set k 0} {$k < $count} {incr k} {
        if {$type eq "n"} {
            set yc [expr {$y0 + $cut_enclosure + $k * ($cut + $cut_space)}]
        } else {
            set yc [expr {$y1 - $cut_enclosure - $cut - $k * ($cut + $cut_space)}]
        }
        rect $contact $x $yc [expr {$x + $cut}] [expr {$yc + $cut}]
        lappend ys $yc [expr {$yc + $cut}]
    }
    set ys [lsort -real $ys]
    return [list $x [lindex $ys 0] [lindex $ys end]]
}

# Left edges of the gates of a row.
proc kadet::gate_positions {x0 items} {
    set gates {}
    foreach x [row_positions $x0 $items] item $items {
        if {[string index $item 0] eq "g"} {
            lappend gates $x
        }
    }
    return $gates
}

# Vertical gate poly from the end cap to the pad row.
proc kadet::gate {type x {length ""} {width ""}} {
    variable gate_length
    variable endcap
    variable pad_half
    if {$length eq ""} {
        set length $gate_length
    }
    lassign [row $type $width] y0 y1
    set y [pad_y $type]
    if {$type eq "n"} {
        rect poly $x [expr {$y0 - $endcap}] [expr {$x + $length}] [expr {$y + $pad_half}]
    } else {
        rect poly $x [expr {$y - $pad_half}] [expr {$x + $length}] [expr {$y1 + $endcap}]
    }
}

# Horizontal poly along the pad row.
proc kadet::poly_strap {type x0 x1} {
    variable pad_half
    set y [pad_y $type]
    rect poly $x0 [expr {$y - $pad_half}] $x1 [expr {$y + $pad_half}]
}

# Poly contact with its pad, centred at x on the pad row.
proc kadet::pad {type x} {
    variable pad_half
    variable cut
    variable metal_endcap
    set y [pad_y $type]
    set half [expr {$cut / 2.0}]
    rect poly [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - $half}] [expr {$y - $half - $metal_endcap}] [expr {$x + $half}] [expr {$y + $half + $metal_endcap}]
}

# Metal1 along the pad row from x0 to x1, over a pad's metal height.
proc kadet::pad_link {type x0 x1} {
    variable cut
    variable metal_endcap
    set y [pad_y $type]
    set reach [expr {$cut / 2.0 + $metal_endcap}]
    rect metal1 $x0 [expr {$y - $reach}] $x1 [expr {$y + $reach}]
}

# Poly pads of one gate net in both rows, with poly along each pad row
# from left to right.
proc kadet::pad_pair {x left right} {
    foreach type {n p} {
        poly_strap $type $left $right
        pad $type $x
    }
}

# Gate net that crosses the rings: pads in both rows joined by a bar.
proc kadet::crossing {x left right} {
    variable cut
    variable metal_endcap
    pad_pair $x $left $right
    set reach [expr {$cut / 2.0 + $metal_endcap}]
    bar $x [expr {[pad_y n] - $reach}] [expr {[pad_y p] + $reach}]
}

#-----------------------------------------------------------------------
# Column metal
#-----------------------------------------------------------------------

# Metal1 over a contact column, from y0 to y1 (either may reach past it).
proc kadet::column_metal {column y0 y1} {
    variable cut
    set x [lindex $column 0]
    rect metal1 $x $y0 [expr {$x + $cut}] $y1
}

# Metal1 over a contact column and on to its row's rail.
proc kadet::to_rail {type column} {
    variable height
    variable metal_endcap
    lassign $column x bottom top
    if {$type eq "n"} {
        column_metal $column 0.0 [expr {$top + $metal_endcap}]
    } else {
        column_metal $column [expr {$bottom - $metal_endcap}] $height
    }
}

# Metal1 over one contact column only.
proc kadet::cover {column} {
    variable metal_endcap
    lassign $column x bottom top
    column_metal $column [expr {$bottom - $metal_endcap}] [expr {$top + $metal_endcap}]
}

# Bar over a drain column of each row, across both inner ring sides.
# Returns the bar's centre x.
proc kadet::drain_bar {ncolumn pcolumn} {
    variable cut
    variable metal_endcap
    set x [expr {[lindex $ncolumn 0] + $cut / 2.0}]
    bar $x [expr {[lindex $ncolumn 1] - $metal_endcap}] [expr {[lindex $pcolumn 2] + $metal_endcap}]
    return $x
}

# Vertical Metal1 bar of width 0.16 centred at x.
proc kadet::bar {x y0 y1} {
    rect metal1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
}

#-----------------------------------------------------------------------
# Via1 landings
#-----------------------------------------------------------------------

# Landing on the Metal2 track at x, widened to reach the bars centred at
# the x positions in reach.  It holds a 0.19 Via1 with 0.035 and 0.05 of Metal1 around it.
# The default place is the band between the inner ring sides.  Returns
# the landing's box.
proc kadet::landing {x {reach ""} {bottom ""}} {
    variable landing_bottom
    variable landing_top
    variable landing_half
    set x0 [expr {$x - $landing_half}]
    set x1 [expr {$x + $landing_half}]
    foreach bar $reach {
        set x0 [expr {min($x0, $bar - 0.08)}]
        set x1 [expr {max($x1, $bar + 0.08)}]
    }
    set y0 $landing_bottom
    set y1 $landing_top
    if {$bottom ne ""} {
        set y1 [expr {$bottom + $y1 - $y0}]
        set y0 $bottom
    }
    rect metal1 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

#-----------------------------------------------------------------------
# DETFF delay chain
#-----------------------------------------------------------------------

# Four inverters from CK at the left edge, the third with a long
# channel.  widths holds each stage's NMOS and PMOS width.  Returns the
# CK landing and the bar x of n1 to n4.
proc kadet::delay_chain {length widths} {
    set starts [list 0.46 1.48 2.50 [expr {3.39 + $length}]]
    set rows {}
    foreach x0 $starts {nmos pmos} $widths stage {1 2 3 4} {
        set items [expr {$stage == 3 ? "c g:$length c" : "c g c"}]
        set n [diffusion n $x0 $items $nmos]
        set p [diffusion p $x0 $items $pmos]
        to_rail n [lindex $n 0]
        to_rail p [lindex $p 0]
        lappend rows $n $p
    }

    # input CK
    crossing 0.48 0.33 0.93
    set ck [landing 0.48]

    # stage outputs and the next stage's pads
    set bars {}
    foreach {n p} $rows {
        lappend bars [drain_bar [lindex $n 1] [lindex $p 1]]
    }
    foreach bar [lrange $bars 0 2] x0 [lrange $starts 1 end] stage {2 3 4} {
        set reach [expr {$stage == 3 ? $length : 0.13}]
        set pad [expr {$x0 + 0.15}]
        pad_pair $pad $x0 [expr {$x0 + 0.34 + $reach}]
        foreach type {n p} {
            pad_link $type [expr {$bar - 0.08}] [expr {$pad + 0.08}]
        }
    }
    return [list $ck {*}$bars]
}

# Metal2 of the XOR that follows the delay chain: CK and n3 to the left
# column, n3 and n4 to the right one, and n1 to the gate at ring_end.
# n1's pad links and its ring via leave a notch on its bar.
proc kadet::xor_straps {n1 n3 n4 left right ring_end} {
    rect metal1 [expr {$n1 - 0.105}] 1.60 [expr {$n1 + 0.105}] 1.85
    strap band [list 0.48 $left]
    strap ring [list $n1 $ring_end]
    strap n0   [list $n3 $left]
    strap p0   [list $n3 $right]
    strap n1   [list $n4 $right]
    strap p1   [list $n4 $left]
}

#-----------------------------------------------------------------------
# Via1 and Metal2 straps
#-----------------------------------------------------------------------

# Metal2 tracks for straps inside a cell: two over each device row, one
# over the ptap ring's inner side and one in the band between the rings.
namespace eval kadet {
    variable strap_tracks {n0 0.66 n1 1.07 ring 1.95 band 2.38 p1 3.97 p0 4.38}
}

proc kadet::track {name} {
    variable strap_tracks
    return [dict get $strap_tracks $name]
}

# Via1 centred at x, y, with Metal1 reaching past it up and down and
# Metal2 left and right.
proc kadet::via {x y} {
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
}

# Horizontal Metal2 strap on a named track, with a via at each x.
proc kadet::strap {name xs} {
    set y [track $name]
    set xs [lsort -real $xs]
    foreach x $xs {
        via $x $y
    }
    rect metal2 [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.10}] [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.10}]
}

#-----------------------------------------------------------------------
# Pins
#-----------------------------------------------------------------------

proc kadet::pin {name x0 y0 x1 y1 index class {use signal}} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1 0 0 0 c metal1
    port make $index
    port class $class
    port use $use
}

# Name of an inner net, on the Metal1 at x, y.
proc kadet::net_label {name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.1 0 0 0 c metal1
}

proc kadet::finish {path} {
    select top cell
    box 0 0 0 0
    save $path
}
