#-----------------------------------------------------------------------
# heights.test   template height check against the specification
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $root tests cases heights]

proc heights {limits lef {unlisted {}}} {
    global root
    set scratch [scratch]
    lassign [in_scratch $scratch "
        exit \[kadet::check_heights [list $limits] [list [list $lef]] [list $unlisted]\]
    "] status stdout stderr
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

test heights-1.5 {a width of zero fails} -body {
    heights $cases/limits.toml $cases/width_zero/cell_a.lef
} -match glob -result {1 {fail  cell_a*width 0.000 um = 0.00 sites: narrower than one site}}

test heights-1.6 {a negative width fails} -body {
    heights $cases/limits.toml $cases/width_negative/cell_a.lef
} -match glob -result {1 {fail  cell_a*width -0.480 um = -1.00 sites: narrower than one site}}

test heights-1.7 {a width one Magic grid step over five sites fails} -body {
    heights $cases/limits.toml $cases/width_step/cell_a.lef
} -match glob -result {1 {fail  cell_a*width 2.405 um = 5.01 sites: width off the site grid}}

test heights-1.8 {a width one Magic grid step under one site fails} -body {
    heights $cases/limits.toml $cases/width_short/cell_a.lef
} -match glob -result {1 {fail  cell_a*width 0.475 um = 0.99 sites: narrower than one site}}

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
    heights $cases/limits.toml $cases/no_such_folder/cell_a.lef
} -match glob -result {1 {kadet: LEF is missing: */tests/cases/heights/no_such_folder/cell_a.lef}}

test heights-2.5 {a cell with no height row fails} -setup {
    set scratch [scratch]
    file copy -force $cases/pass/cell_a.lef $scratch/cell_c.lef
} -body {
    heights $cases/limits.toml $scratch/cell_c.lef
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

# cells with no height row
test heights-4.1 {an unlisted cell of exactly 5.04 passes on the template height} -setup {
    set scratch [scratch]
    file copy -force $cases/pass/cell_a.lef $scratch/cell_c.lef
} -body {
    heights $cases/limits.toml $scratch/cell_c.lef {cell_c}
} -match glob -result {0 {pass  cell_c*height 5.040 um (5.04 to 5.04, template)*}}

test heights-4.2 {an unlisted cell 5 nm too tall fails} -setup {
    set scratch [scratch]
    file copy -force $cases/fail_high/cell_a.lef $scratch/cell_c.lef
} -body {
    heights $cases/limits.toml $scratch/cell_c.lef {cell_c}
} -match glob -result {1 {fail  cell_c*height 5.045 um (5.04 to 5.04, template)*height off its row}}

test heights-4.3 {a cell missing from both the rows and the unlisted cells fails} -setup {
    set scratch [scratch]
    file copy -force $cases/pass/cell_a.lef $scratch/cell_c.lef
} -body {
    heights $cases/limits.toml $scratch/cell_c.lef {cell_d}
} -match glob -result {1 {*no height row for cell_c*}}

test heights-4.4 {a cell with a row keeps its row when it is also unlisted} -body {
    heights $cases/limits_wide.toml $cases/fail_high/cell_a.lef {cell_a}
} -match glob -result {0 {pass  cell_a*height 5.045 um (5.00 to 5.10), width*}}

test heights-4.5 {an unlisted cell fails when the height rows differ} -setup {
    set scratch [scratch]
    file copy -force $cases/pass/cell_a.lef $scratch/cell_c.lef
} -body {
    heights $cases/limits_two_heights.toml $scratch/cell_c.lef {cell_c}
} -match glob -result {1 {*height rows of*differ, so cell_c has no template height}}

test heights-4.6 {an unlisted cell fails when the rows differ in either order} -setup {
    set scratch [scratch]
    file copy -force $cases/pass/cell_a.lef $scratch/cell_c.lef
} -body {
    heights $cases/limits_two_heights_swapped.toml $scratch/cell_c.lef {cell_c}
} -match glob -result {1 {*height rows of*differ, so cell_c has no template height}}

test heights-4.7 {the library lists antenna_3 as its one unlisted cell} -body {
    set scratch [scratch]
    lassign [in_scratch $scratch {
        puts $kadet::unlisted
    }] status stdout
    list $status [string trim $stdout]
} -result {0 antenna_3}

# the library's own limits
test heights-3.1 {the locked limits give 5.04 for every listed cell} -body {
    set scratch [scratch]
    lassign [in_scratch $scratch "
        puts \[lsort -unique \[dict values \[kadet::spec_heights [list [file join $root signoff kadet.limits.toml]]\]\]\]
    "] status stdout
    list $status [string trim $stdout]
} -result {0 {{5.04 5.04}}}

remove_scratch
cleanupTests
