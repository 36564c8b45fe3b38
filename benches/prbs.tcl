#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# prbs.tcl   PRBS7 data source for the power benches
#-----------------------------------------------------------------------

namespace eval prbs {
    variable script [file normalize [info script]]

    # bench timing in ns: a capture every period from first, D moving
    # lead before it, its ramps of rise and its gate's of gate_ramp
    variable period    50
    variable first     50
    variable lead      25
    variable rise      0.05
    variable gate_ramp 0.001

    # The window opens and closes this long after a capture, where the
    # DETFF's clock, the kit's falling clock and D are all quiet.
    variable quiet 12.5

    variable options {seed skip settle bits}
}

proc prbs::usage {message} {
    return -code error -errorcode USAGE $message
}

# x^7 + x^6 + 1 as a Fibonacci register: each step shifts in and puts
# out bit 7 xor bit 6 of the state.
proc prbs::sequence {seed count} {
    set state $seed
    set bits {}
    for {set step 0} {$step < $count} {incr step} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Toggles of each window bit against the bit before it.
proc prbs::toggles {bits settle} {
    set toggles 0
    for {set index $settle} {$index < [llength $bits]} {incr index} {
        incr toggles [expr {[lindex $bits $index] != [lindex $bits $index-1]}]
    }
    return $toggles
}

proc prbs::parse {arguments} {
    variable options
    if {[llength $arguments] != 2 * [llength $options]} {
        usage "usage: tclsh benches/prbs.tcl --seed N --skip N --settle N --bits N"
    }
    set found {}
    foreach {option value} $arguments {
        set name [string range $option 2 end]
        if {[string range $option 0 1] ne "--" || $name ni $options} {
            usage "unknown option $option"
        }
        if {[dict exists $found $name]} {
            usage "option $option given twice"
        }
        if {![string is integer -strict $value]} {
            usage "$option wants an integer, not '$value'"
        }
        dict set found $name [expr {$value}]
    }
    if {[dict get $found seed] < 1 || [dict get $found seed] > 0x7f} {
        usage "--seed must be 1 to 127, since a state of 0 never leaves 0"
    }
    if {[dict get $found skip] < 0} {
        usage "--skip must not be negative"
    }
    if {[dict get $found settle] < 1} {
        usage "--settle must be at least 1, so that the first window bit has a bit before it"
    }
    if {[dict get $found bits] < 4 || [dict get $found bits] % 4} {
        usage "--bits must be a multiple of 4, so that Q toggles an even number of times"
    }
    return $found
}

proc prbs::number {value} {
    return [format %.10g $value]
}

proc prbs::level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

# Deck lines for the parsed options, or an error when the window's
# activity is not exactly 50%.  With an even count of toggles, Q ends
# the window where it starts, so the load's stored energy cancels.
proc prbs::lines {found} {
    variable period
    variable first
    variable lead
    variable rise
    variable gate_ramp
    variable quiet
    dict with found {}

    set all [sequence $seed [expr {$skip + $settle + $bits}]]
    set used [lrange $all $skip end]
    set toggles [toggles $used $settle]
    if {2 * $toggles != $bits} {
        error "window has $toggles toggles in $bits bits, not exactly 50%"
    }

    set command [format "tclsh benches/prbs.tcl --seed 0x%02x --skip %d --settle %d --bits %d" \
                     $seed $skip $settle $bits]
    set from [expr {$first + ($settle - 1) * $period + $quiet}]
    set to   [expr {$from + $bits * $period}]
    set lines [list "* $command wrote the lines below" \
                   "* PRBS7 bits $skip to [expr {$skip + $settle + $bits - 1}]: [join [lrange $used 0 $settle-1] {}] settling, then [join [lrange $used $settle end] {}]" \
                   ".param bits=$bits toggles=$toggles window_from=[number $from]n window_to=[number $to]n"]

    # D and the gate of its driver's pull-up, which opens and closes
    # over the picosecond before each move of D starts
    set data [list 0 0]
    set gate [list 0 0]
    set now 0
    set index 0
    foreach bit $used {
        if {$bit != $now} {
            set at [expr {$first + $index * $period - $lead}]
            lappend data "[number $at]n" [level $now] "[number [expr {$at + $rise}]]n" [level $bit]
            lappend gate "[number [expr {$at - $gate_ramp}]]n" $now "[number $at]n" $bit
            set now $bit
        }
        incr index
    }
    lappend lines {*}[pwl Vd d $data] {*}[pwl Vd_gate d_gate $gate]
    return $lines
}

# PWL source, two moves a line
proc prbs::pwl {name node points} {
    set lines {}
    set line [format "%-7s %-6s 0 PWL(%s" $name $node [lrange $points 0 1]]
    foreach {a b c d e f g h} [lrange $points 2 end] {
        lappend lines $line
        set line [string trimright "+ $a $b $c $d $e $f $g $h"]
    }
    lappend lines "$line)"
    return $lines
}

proc prbs::main {arguments} {
    puts [join [lines [parse $arguments]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq $prbs::script} {
    if {[catch {prbs::main $argv} message options]} {
        puts stderr "prbs: $message"
        exit [expr {[dict get $options -errorcode] eq "USAGE" ? 2 : 1}]
    }
    exit 0
}
