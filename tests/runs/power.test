#-----------------------------------------------------------------------
# power.test   DETFF energy per bit against a hand sum
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]

# The figure comes from the whole sign-off run's spec table, so this
# runs after 'signoff run signoff/kadet.toml'.  A missing table, row or
# number fails.

set values  [file join $root build signoff kadet-whole spec values.csv]
set liberty [file join $root lib kadet_typ_1p20V_25C.lib]
set deck    [file join $root benches power_detff_jk_x1.sp]

#-----------------------------------------------------------------------
# readers
#-----------------------------------------------------------------------

# Body of the first group that opens with header, braces matched.
proc group {text header} {
    set start [string first $header $text]
    if {$start < 0} {
        error "no group '$header'"
    }
    set open [string first "\{" $text $start]
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                if {[incr depth -1] == 0} {
                    return [string range $text [expr {$open + 1}] [expr {$index - 1}]]
                }
            }
        }
    }
    error "group '$header' is not closed"
}

proc attribute {text name} {
    if {![regexp "\[\\s\]$name : (\[^;\]+);" $text -> value] || ![string is double -strict $value]} {
        error "no number for $name"
    }
    return $value
}

# Numbers of a values ( ... ) or index ( ... ) list.
proc numbers {text name} {
    if {![regexp "$name \\((\[^)\]*)\\)" $text -> inside]} {
        error "no $name list"
    }
    set list [split [string map {\" {} \\ {} \n {} " " {}} $inside] ,]
    foreach number $list {
        if {![string is double -strict $number]} {
            error "$name holds '$number'"
        }
    }
    return $list
}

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

proc interpolate_2 {index_1 index_2 rows x y} {
    lassign [bracket $index_1 $x] i f
    set columns [llength $index_2]
    set lower [lrange $rows [expr {$i * $columns}] [expr {($i + 1) * $columns - 1}]]
    set upper [lrange $rows [expr {($i + 1) * $columns}] [expr {($i + 2) * $columns - 1}]]
    return [expr {(1 - $f) * [interpolate_1 $index_2 $lower $y] + $f * [interpolate_1 $index_2 $upper $y]}]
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

# Energy of the bench's window in fJ a bit, from the Liberty of a DETFF
# clocked at 10 MHz with the bench's 50 ps edges (30 ps 20% to 80%) and
# 10 fF on Q.  A capture edge that moves Q takes Q's internal energy,
# which holds the clock's own share, and any other edge takes CK's.
# The drivers give C V squared on each rise of CK and D, and the supply
# gives the load's on each rise of Q.  Liberty holds no charge that D's driver
# gives the latch through D's pass devices at a capture, so the sum
# reads a few per cent below the bench.
proc hand_sum {liberty cell deck} {
    set slew 0.03
    set load 0.01
    set text [read_file $liberty]
    set vdd [attribute $text nom_voltage]
    set body [group $text "cell ($cell)"]
    set template [group $text "power_lut_template (energy_$cell)"]
    set pin_template [group $text "power_lut_template (pin_energy_$cell)"]
    set index_1 [numbers $template index_1]
    set index_2 [numbers $template index_2]
    set pin_index [numbers $pin_template index_1]

    set q [group [group $body "pin (Q)"] internal_power]
    set ck [group $body "pin (CK)"]
    set d [group $body "pin (D)"]
    foreach sense {rise fall} {
        set energy(q_$sense) [interpolate_2 $index_1 $index_2 \
                                  [numbers [group $q ${sense}_power] values] $slew $load]
        set energy(ck_$sense) [interpolate_1 $pin_index \
                                   [numbers [group [group $ck internal_power] ${sense}_power] values] $slew]
        set energy(d_$sense) [numbers [group [group $d internal_power] ${sense}_power] values]
    }
    set ck_cap [attribute $ck rise_capacitance]
    set d_cap  [attribute $d rise_capacitance]
    set leakage [attribute $body cell_leakage_power]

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

test power-run-1.1 {a missing spec table fails} -body {
    spec_value [file join [scratch] values.csv] detff_jk_x1_energy typ fJ
} -returnCodes error -match glob -result {no spec table *}

test power-run-1.2 {a missing row fails} -body {
    set csv [file join [scratch] values.csv]
    write_file $csv "row,where,value,unit,netlist\ndetff_jk_x1_energy,slow,51.4,fJ,layout\n"
    spec_value $csv detff_jk_x1_energy typ fJ
} -returnCodes error -match glob -result {spec table * has 0 rows detff_jk_x1_energy at typ}

test power-run-1.3 {a garbled value fails} -body {
    set csv [file join [scratch] values.csv]
    write_file $csv "row,where,value,unit,netlist\ndetff_jk_x1_energy,typ,6x.0,fJ,layout\n"
    spec_value $csv detff_jk_x1_energy typ fJ
} -returnCodes error -result {row detff_jk_x1_energy at typ holds '6x.0', not a number}

test power-run-1.4 {a well-formed row is read} -body {
    set csv [file join [scratch] values.csv]
    write_file $csv "row,where,value,unit,netlist\ndetff_jk_x1_energy,slow,51.4,fJ,layout\ndetff_jk_x1_energy,typ,64.0,fJ,layout\n"
    spec_value $csv detff_jk_x1_energy typ fJ
} -result 64.0

# Q's internal energy and the other clock edges' each make over a third
# of the sum, so a factor of 2 in either, or in the whole figure, moves
# it far past the bound of 10%.
test power-run-2.1 {detff_jk_x1 energy per bit at typ, within 10% of the hand sum} -body {
    set measured [spec_value $values detff_jk_x1_energy typ fJ]
    set hand [hand_sum $liberty detff_jk_x1 $deck]
    set error [expr {abs($measured / $hand - 1)}]
    list [expr {$error < 0.10}] [format "%.2f fJ against %.2f fJ (%.1f%%)" $measured $hand [expr {100 * $error}]]
} -match glob -result {1 *}

remove_scratch
cleanupTests
