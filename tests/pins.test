#-----------------------------------------------------------------------
# pins.test   LEF pin ports, obstructions and Via1 landings
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $root tests cases pins]

# Runs check_pins on the named cases; returns {status output}.
proc pins {args} {
    global root cases
    set scratch [scratch]
    set lefs [lmap name $args {file join $cases $name.lef}]
    lassign [in_scratch $scratch "
        exit \[kadet::check_pins [list $lefs]\]
    "] status stdout stderr
    return [list $status [string trim "$stdout$stderr"]]
}

# landings
test pins-1.1 {a 0.21 x 0.29 landing and a 0.29 x 0.21 landing on tracks pass} -body {
    pins pass
} -result {0 {pass  pass         A    Via1 landing at x 0.480 in 0.375 2.000 0.585 2.290
pass  pass         Y    Via1 landing at x 0.960 in 0.815 2.000 1.105 2.210}}

test pins-1.2 {the landing is found before the bar too} -body {
    lindex [pins landing_first] 0
} -result 0

test pins-1.3 {a landing 5 nm too narrow fails} -body {
    pins narrow
} -match glob -result {1 {fail  narrow       A    no Via1 landing on a Metal2 track*}}

test pins-1.4 {a landing 5 nm too short fails} -body {
    pins short
} -match glob -result {1 {fail  short        A    no Via1 landing on a Metal2 track*}}

test pins-1.5 {a turned landing 5 nm too narrow fails} -body {
    pins rotated_narrow
} -match glob -result {1 {*fail  rotated_narrow Y    no Via1 landing on a Metal2 track}}

test pins-1.6 {a landing 5 nm off the track fails} -body {
    pins off_track
} -match glob -result {1 {fail  off_track    A    no Via1 landing on a Metal2 track*}}

test pins-1.7 {a port without Metal1 fails} -body {
    pins no_port
} -match glob -result {1 {fail  no_port      A    no Metal1 in the port*}}

# obstructions
test pins-2.1 {an obstruction sharing an edge with a port fails} -body {
    pins obs_touch
} -match glob -result {1 {*fail  obs_touch    Y    obstruction 1.105 2.000 1.265 2.600 touches the port*}}

test pins-2.2 {an obstruction sharing a corner with a port fails} -body {
    pins obs_corner
} -match glob -result {1 {*fail  obs_corner   Y    obstruction 1.105 2.210 1.265 2.600 touches the port*}}

test pins-2.3 {an obstruction 5 nm from a port passes} -body {
    lindex [pins obs_apart] 0
} -result 0

# failures counted over files in either order
test pins-3.1 {a failing file after a passing one fails} -body {
    pins pass narrow
} -match glob -result {1 {pass  pass *
pass  pass *
fail  narrow       A    no Via1 landing on a Metal2 track*}}

test pins-3.2 {a failing file before a passing one fails} -body {
    pins narrow pass
} -match glob -result {1 {fail  narrow       A    no Via1 landing on a Metal2 track*
pass  pass *
pass  pass *}}

# garbled or missing input
test pins-4.1 {an unreadable RECT fails} -body {
    pins garbled
} -result {1 {kadet: unreadable RECT at line 12 of */garbled.lef}} -match glob

test pins-4.2 {a LEF with two macros fails} -body {
    pins two_macros
} -match glob -result {1 {kadet: expected one MACRO in *two_macros.lef}}

test pins-4.3 {a LEF without pins fails} -body {
    pins no_pin
} -match glob -result {1 {kadet: no PIN in *no_pin.lef}}

test pins-4.4 {a missing LEF fails} -body {
    pins no_such_cell
} -match glob -result {1 {kadet: LEF is missing: *no_such_cell.lef}}

remove_scratch
cleanupTests
