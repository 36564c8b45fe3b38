#-----------------------------------------------------------------------
# heights.test   template height check against the specification
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $root tests cases heights]

proc heights {limits lef} {
    global root
    set scratch [file join $root build test heights-[pid]]
    file mkdir $scratch
    lassign [in_scratch $scratch "
        exit \[kadet::check_heights [list $limits] [list [list $lef]]\]
    "] status stdout stderr
    file delete -force $scratch
    return [list $status [string trim "$stdout$stderr"]]
}

# limits read from the specification rows
test heights-1.1 {a height of exactly 5.04 passes} -body {
    heights $cases/limits.toml $cases/pass/cell_a.lef
} -match glob -result {0 {pass  cell_a*height 5.040 um (5.04 to 5.04)*5.00 sites}}

test heights-1.2 {5 nm too tall fails} -body {
    heights $cases/limits.toml $cases/fail_high/cell_a.lef
} -match glob -result {1 {fail  cell_a*}}

test heights-1.3 {5 nm too short fails} -body {
    heights $cases/limits.toml $cases/fail_low/cell_a.lef
} -match glob -result {1 {fail  cell_a*}}

test heights-1.4 {a width off the site grid fails} -body {
    heights $cases/limits.toml $cases/width/cell_a.lef
} -match glob -result {1 {fail  cell_a*}}

# garbled or missing input
test heights-2.1 {an unreadable SIZE fails} -body {
    heights $cases/limits.toml $cases/garbled/cell_a.lef
} -match glob -result {1 {*unreadable SIZE*}}

test heights-2.2 {a LEF without SIZE fails} -body {
    heights $cases/limits.toml $cases/nosize/cell_a.lef
} -match glob -result {1 {*one SIZE line*}}

test heights-2.3 {a LEF with two SIZE lines fails} -body {
    heights $cases/limits.toml $cases/twosize/cell_a.lef
} -match glob -result {1 {*one SIZE line*}}

test heights-2.4 {a missing LEF fails} -body {
    heights $cases/limits.toml $cases/pass/no_such_cell.lef
} -match glob -result {1 {*}}

test heights-2.5 {a cell with no height row fails} -setup {
    set scratch [file join $root build test heights-row-[pid]]
    file mkdir $scratch
    file copy -force $cases/pass/cell_a.lef $scratch/cell_c.lef
} -body {
    heights $cases/limits.toml $scratch/cell_c.lef
} -cleanup {
    file delete -force $scratch
} -match glob -result {1 {*no height row for cell_c*}}

test heights-2.6 {a height row without max fails} -body {
    heights $cases/limits_no_max.toml $cases/pass/cell_a.lef
} -match glob -result {1 {*no numeric max*}}

test heights-2.7 {a garbled limits line fails} -body {
    heights $cases/limits_garbled.toml $cases/pass/cell_a.lef
} -match glob -result {1 {*unreadable line*}}

test heights-2.8 {a missing limits file fails} -body {
    heights $cases/no_such_limits.toml $cases/pass/cell_a.lef
} -match glob -result {1 {*limits file is missing*}}

# the library's own limits
test heights-3.1 {the locked limits give 5.04 for every listed cell} -body {
    set scratch [file join $root build test heights-lock-[pid]]
    file mkdir $scratch
    lassign [in_scratch $scratch "
        puts \[lsort -unique \[dict values \[kadet::spec_heights [list [file join $root signoff kadet.limits.toml]]\]\]\]
    "] status stdout
    file delete -force $scratch
    list $status [string trim $stdout]
} -result {0 {{5.04 5.04}}}

cleanupTests
