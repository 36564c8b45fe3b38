#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# edges.tcl   clock-to-Q fits of an edges bench
#-----------------------------------------------------------------------

# usage: tclsh benches/edges.tcl COUNT ARC ...
#
# Reads edges.txt in $SIGNOFF_DIR, the lines "ARC EDGE VDD TCQ" that an
# edges deck writes (volts and seconds), and prints for each ARC its
# clock-to-Q at the corner's VDD and its slope, both from a
# least-squares line, then the worst absolute slope and, when the four
# arcs are there, the edge mismatch.

namespace eval edges {
    variable arcs {rr rf fr ff}

    # a delay longer than half the 5 ns edge spacing belongs to the
    # next edge, so Q missed the edge that it is counted against
    variable longest 2.5e-9
}

proc edges::fail {message} {
    puts stderr "edges: $message"
    exit 1
}

proc edges::number {text what} {
    if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $text] || ![string is double -strict $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# Points of each wanted arc, as a dict arc -> {vdd tcq ...}.
proc edges::read_points {text wanted count} {
    variable arcs
    variable longest
    set points [dict create]
    foreach arc $wanted {
        dict set points $arc {}
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 4} {
            error "line $number is not 'ARC EDGE VDD TCQ': $line"
        }
        lassign $line arc edge vdd tcq
        if {$arc ni $wanted} {
            error "line $number names arc '$arc', which is not one of $wanted"
        }
        set vdd [number $vdd "VDD of line $number"]
        set tcq [number $tcq "clock-to-Q of line $number"]
        if {$vdd <= 0} {
            error "line $number has VDD $vdd V"
        }
        if {$tcq <= 0 || $tcq >= $longest} {
            error "line $number has clock-to-Q [format %.4g $tcq] s, outside 0 to $longest s"
        }
        dict lappend points $arc $vdd $tcq
    }
    dict for {arc list} $points {
        set found [expr {[llength $list] / 2}]
        if {$found != $count} {
            error "arc $arc has $found edges, not $count"
        }
    }
    return $points
}

# Least-squares line of tcq against vdd: {value at vnom, slope s/V}.
proc edges::fit {list vnom} {
    set n [expr {[llength $list] / 2}]
    set sx 0.0
    set sy 0.0
    foreach {x y} $list {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $list {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    set xs [lmap {x y} $list {set x}]
    if {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] < 1e-3} {
        error "the edges span no range of VDD (less than 1 mV)"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my + $slope * ($vnom - $mx)}] $slope]
}

# Figures as a list of {name value} pairs, delays in ps and slopes in
# ps per 10 mV.
proc edges::figures {points vnom} {
    set figures {}
    set worst -1.0
    dict for {arc list} $points {
        lassign [fit $list $vnom] value slope
        set tcq($arc) [expr {$value * 1e12}]
        set per10 [expr {$slope * 1e12 * 0.01}]
        lappend figures tcq_${arc}_ps $tcq($arc) slope_${arc}_ps_per_10mv $per10
        set worst [expr {max($worst, abs($per10))}]
    }
    lappend figures dvdd_ps_per_10mv $worst
    if {[llength [array names tcq]] == 4} {
        lappend figures mismatch_ps [expr {max(abs($tcq(rr) - $tcq(fr)), abs($tcq(rf) - $tcq(ff)))}]
    }
    return $figures
}

proc edges::main {argv} {
    global env
    variable arcs
    if {[llength $argv] < 2} {
        fail "usage: tclsh benches/edges.tcl COUNT ARC ..."
    }
    set wanted [lassign $argv count]
    if {![string is integer -strict $count] || $count < 3} {
        fail "the edge count must be an integer of at least 3, not '$count'"
    }
    foreach arc $wanted {
        if {$arc ni $arcs} {
            fail "unknown arc '$arc' (arcs are $arcs)"
        }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    if {![string is double -strict $env(SIGNOFF_VDD)]} {
        fail "SIGNOFF_VDD is not a number: '$env(SIGNOFF_VDD)'"
    }
    set file [file join $env(SIGNOFF_DIR) edges.txt]
    if {[catch {open $file} handle]} {
        fail "can't read $file"
    }
    set text [read $handle]
    close $handle
    if {[catch {
        set points [read_points $text $wanted $count]
        set figures [figures $points $env(SIGNOFF_VDD)]
    } message]} {
        fail "$file: $message"
    }
    foreach {name value} $figures {
        puts [format "%-26s = %.4f" $name $value]
    }
}

edges::main $argv
