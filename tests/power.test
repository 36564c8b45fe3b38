#-----------------------------------------------------------------------
# power.test   PRBS7 data of the power benches, without ngspice
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set generator [file join $root benches prbs.tcl]
source $generator

set decks {}
foreach cell {detff_jk_x1 detff_pe_x1 sg13g2_dfrbpq_1} {
    lappend decks [file join $root benches power_$cell.sp]
}

# Options of the generator's command that a deck names.
proc deck_command {deck} {
    if {![regexp -line {^\* tclsh benches/prbs\.tcl (.*) wrote the lines below$} [read_file $deck] -> options]} {
        error "$deck names no generator command"
    }
    return $options
}

# Points of a PWL source of the deck, in ns and with {vdd} as 1.
proc pwl_points {deck name} {
    if {![regexp "\n$name\\s+\\S+\\s+0\\s+PWL\\((\[^)\]*)\\)" [read_file $deck] -> points]} {
        error "no source $name in $deck"
    }
    return [string map {+ { } \{vdd\} 1 n {}} $points]
}

# Toggles and bits of the window: D 1 ns before each capture, a capture
# every 50 ns from 50 ns, each against the capture before it.
proc window_activity {deck} {
    if {![regexp -line {^\.param bits=(\d+) toggles=\d+ window_from=(\S+)n window_to=(\S+)n$} \
              [read_file $deck] -> bits from to]} {
        error "no window in $deck"
    }
    set points [pwl_points $deck Vd]
    set toggles 0
    set counted 0
    set previous ""
    for {set time 50.0} {$time < $to} {set time [expr {$time + 50.0}]} {
        set level [lindex $points 1]
        foreach {at value} $points {
            if {$at < $time - 1} {
                set level $value
            }
        }
        if {$time > $from} {
            incr counted
            incr toggles [expr {$level != $previous}]
        }
        set previous $level
    }
    if {$counted != $bits} {
        error "$counted captures in the window of $deck, not $bits"
    }
    return [list $toggles $counted]
}

#-----------------------------------------------------------------------
# sequence
#-----------------------------------------------------------------------

test power-1.1 {PRBS7 repeats after 127 bits and holds 64 ones in a period} -body {
    set bits [prbs::sequence 0x7f 254]
    list [expr {[lrange $bits 0 126] eq [lrange $bits 127 end]}] \
        [tcl::mathop::+ {*}[lrange $bits 0 126]]
} -result {1 64}

test power-1.2 {each bit is the xor of the bits 6 and 7 before it} -body {
    set bits [prbs::sequence 0x35 60]
    set wrong 0
    for {set index 7} {$index < 60} {incr index} {
        incr wrong [expr {[lindex $bits $index] != ([lindex $bits $index-6] ^ [lindex $bits $index-7])}]
    }
    set wrong
} -result 0

#-----------------------------------------------------------------------
# decks
#-----------------------------------------------------------------------

test power-2.1 {every deck carries the generator's lines unchanged} -body {
    set result {}
    foreach deck $decks {
        lassign [child $generator {*}[deck_command $deck]] status stdout stderr
        lappend result $status [expr {[string first $stdout [read_file $deck]] >= 0}]
    }
    set result
} -result {0 1 0 1 0 1}

test power-2.2 {the three decks take the same data} -body {
    lsort -unique [lmap deck $decks {deck_command $deck}]
} -result {{--seed 0x7f --skip 10 --settle 2 --bits 32}}

test power-2.3 {every deck has one D source} -body {
    lmap deck $decks {regexp -all -line {^Vd\s} [read_file $deck]}
} -result {1 1 1}

test power-2.4 {the window's activity is exactly 50%} -body {
    lmap deck $decks {window_activity $deck}
} -result {{16 32} {16 32} {16 32}}

test power-2.5 {the pull-up gate of D closes each step where a move of D starts} -body {
    set deck [lindex $decks 0]
    set data [lrange [pwl_points $deck Vd] 2 end]
    set gate [lrange [pwl_points $deck Vd_gate] 2 end]
    set wrong 0
    foreach {- - start to} $gate {at from - -} $data {
        incr wrong [expr {$start != $at || $to != ($from ? 0 : 1)}]
    }
    list [expr {[llength $gate] == [llength $data]}] $wrong
} -result {1 0}

#-----------------------------------------------------------------------
# generator limits
#-----------------------------------------------------------------------

test power-3.1 {a window of 15 toggles in 32 bits is refused} -body {
    lassign [child $generator --seed 0x7f --skip 9 --settle 2 --bits 32] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {prbs: window has 15 toggles in 32 bits, not exactly 50%}}

test power-3.2 {seeds of 0 and 128 are refused, 1 and 127 taken} -body {
    lmap seed {0 1 127 128} {
        lindex [child $generator --seed $seed --skip 3 --settle 1 --bits 4] 0
    }
} -result {2 0 0 2}

test power-3.3 {bit counts off a multiple of 4 are refused, and 36 goes on to the activity rule} -body {
    lmap bits {0 30 33 36} {
        lindex [child $generator --seed 0x7f --skip 10 --settle 2 --bits $bits] 0
    }
} -result {2 2 2 1}

test power-3.4 {a settle of 0 and a negative skip are refused} -body {
    list [lindex [child $generator --seed 0x7f --skip 10 --settle 0 --bits 32] 0] \
        [lindex [child $generator --seed 0x7f --skip -1 --settle 2 --bits 32] 0]
} -result {2 2}

test power-3.5 {a garbled number is refused} -body {
    lassign [child $generator --seed 0x7g --skip 10 --settle 2 --bits 32] status stdout stderr
    list $status [string trim $stderr] $stdout
} -result {2 {prbs: --seed wants an integer, not '0x7g'} {}}

test power-3.6 {an unknown option, a missing value and a repeated option are refused} -body {
    list [lindex [child $generator --seed 0x7f --skip 10 --settle 2 --bytes 32] 0] \
        [lindex [child $generator --seed 0x7f --skip 10 --settle 2 --bits] 0] \
        [lindex [child $generator --seed 0x7f --skip 10 --settle 2 --seed 32] 0]
} -result {2 2 2}

remove_scratch
cleanupTests
