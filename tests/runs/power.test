#-----------------------------------------------------------------------
# power.test   DETFF energy per bit against a hand sum
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]

# The figure comes from the whole sign-off run's spec table, so this
# runs after 'signoff run signoff/kadet.toml'.  A missing table, row or
# number fails.

namespace eval kadet { variable root $::root }
source [file join $root tcl library.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl char.tcl]
source [file join $root tcl results.tcl]
source [file join $root tcl study.tcl]

set report [file join $root build signoff kadet-whole]
set deck   [file join $root benches power_detff_jk_x1.sp]

#-----------------------------------------------------------------------
# readers
#-----------------------------------------------------------------------

# Position of x between index points, as {lower fraction}.
proc bracket {index x} {
    set last [expr {[llength $index] - 2}]
    for {set lower 0} {$lower < $last && [lindex $index $lower+1] < $x} {incr lower} {}
    set a [lindex $index $lower]
    set b [lindex $index $lower+1]
    return [list $lower [expr {($x - $a) / ($b - $a)}]]
}

proc interpolate_1 {index values x} {
    lassign [bracket $index $x] i f
    return [expr {(1 - $f) * [lindex $values $i] + $f * [lindex $values $i+1]}]
}

# Table of rows over index_1, each over index_2, at x and y.
proc interpolate_2 {index_1 index_2 rows x y} {
    lassign [bracket $index_1 $x] i f
    set lower [interpolate_1 $index_2 [lindex $rows $i] $y]
    set upper [interpolate_1 $index_2 [lindex $rows $i+1] $y]
    return [expr {(1 - $f) * $lower + $f * $upper}]
}

# D level just before each capture of the deck, and the window.
proc captures {deck period first} {
    set text [read_file $deck]
    if {![regexp -line {^\.param bits=(\d+) toggles=(\d+) window_from=(\S+)n window_to=(\S+)n$} \
              $text -> bits toggles from to]} {
        error "no window in $deck"
    }
    if {![regexp {\nVd\s+d\s+0\s+PWL\(([^)]*)\)} $text -> points]} {
        error "no D source in $deck"
    }
    set points [string map {+ { } \{vdd\} 1 n {}} $points]
    set levels {}
    for {set time $first} {$time < $to} {set time [expr {$time + $period}]} {
        set level [lindex $points 1]
        foreach {at value} $points {
            if {$at < $time - 1} {
                set level $value
            }
        }
        lappend levels [list $time $level]
    }
    return [list $from $to $bits $levels]
}

#-----------------------------------------------------------------------
# hand sum
#-----------------------------------------------------------------------

# Energy of the bench's window in fJ a bit, from the characterised
# figures of a DETFF clocked at 10 MHz with the bench's 50 ps edges (30
# ps 20% to 80%) and 10 fF on Q, as the Liberty states them.  A capture
# edge that moves Q takes Q's internal energy, which holds the clock's
# own share, and any other edge takes CK's.  The drivers give C V
# squared on each rise of CK and D, and the supply gives the load's on
# each rise of Q.  The stored results hold no charge that D's driver
# gives the latch through D's pass devices at a capture, so the sum
# reads a few per cent below the bench.
proc hand_sum {cell deck} {
    set slew 0.03
    set load 0.01
    set found [kadet::char::load typ $cell]
    set vdd [dict get $found vdd]
    set slews [dict get $found slews]
    set loads [dict get $found loads]
    foreach entry [dict get $found power] {
        set pin [dict get $entry pin]
        foreach sense {rise fall} {
            set table [dict get $entry ${sense}_power]
            switch -- $pin {
                Q  {set energy(q_$sense) [interpolate_2 $slews $loads $table $slew $load]}
                CK {set energy(ck_$sense) [interpolate_1 $slews $table $slew]}
                D  {set energy(d_$sense) $table}
            }
        }
    }
    foreach name {q_rise q_fall ck_rise ck_fall d_rise d_fall} {
        if {![info exists energy($name)]} {
            error "no stored $name energy of $cell"
        }
    }
    set ck_cap [dict get $found capacitance CK rise]
    set d_cap  [dict get $found capacitance D rise]
    set leakage [kadet::char::mean [lmap state [dict get $found leakage] {dict get $state value}]]

    lassign [captures $deck 50.0 50.0] from to bits levels
    set total 0.0
    set previous ""
    set counted 0
    foreach capture $levels {
        lassign $capture time level
        set edge [expr {round(($time - 50.0) / 50.0) % 2 ? "fall" : "rise"}]
        if {$time > $from && $time < $to} {
            incr counted
            if {$level != $previous} {
                set sense [expr {$level ? "rise" : "fall"}]
                set total [expr {$total + $energy(q_$sense) + $energy(d_$sense)}]
                if {$level} {
                    set total [expr {$total + ($load + $d_cap) * $vdd * $vdd}]
                }
            } else {
                set total [expr {$total + $energy(ck_$edge)}]
            }
            if {$edge eq "rise"} {
                set total [expr {$total + $ck_cap * $vdd * $vdd}]
            }
        }
        set previous $level
    }
    if {$counted != $bits} {
        error "$counted captures in the window, not $bits"
    }

    # leakage, pW times ns in pJ
    set total [expr {$total + $leakage * ($to - $from) * 1e-9}]
    return [expr {$total * 1e3 / $bits}]
}

#-----------------------------------------------------------------------
# tests
#-----------------------------------------------------------------------

# Q's internal energy and the other clock edges' each make over a third
# of the sum, so a factor of 2 in either, or in the whole figure, moves
# it far past the bound of 10%.
test power-run-2.1 {detff_jk_x1 energy per bit at typ, within 10% of the hand sum} -body {
    set measured [spec_value $report detff_jk_x1_energy typ fJ]
    set hand [hand_sum detff_jk_x1 $deck]
    set error [expr {abs($measured / $hand - 1)}]
    list [expr {$error < 0.10}] [format "%.2f fJ against %.2f fJ (%.1f%%)" $measured $hand [expr {100 * $error}]]
} -match glob -result {1 *}

remove_scratch
cleanupTests
