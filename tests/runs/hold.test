#-----------------------------------------------------------------------
# hold.test   hold trial case against the current extracted netlist
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]

# The unit test char-7.12 judges the stored figures of the hold case,
# so the case must be the one that the extracted netlist of 'make
# views' gives.  generate.tcl --check reruns the deck on that netlist
# and compares every line, the netlist's hash included.

set generator [file join $root tests cases hold generate.tcl]
set case      [file join $root tests cases hold detff_jk_x1_typ.out]
set netlist   [file join $root build extracted detff_jk_x1.spice]

# Runs the generator; returns {status output}.
proc generate {args} {
    global generator
    set status [catch {exec [info nameofexecutable] $generator {*}$args 2>@1} output]
    return [list $status $output]
}

# Copy of the case with one line changed by a regsub.
proc changed_case {pattern replacement} {
    global case
    set copy [file join [scratch] case.out]
    set text [read_file $case]
    if {![regsub -line -- $pattern $text $replacement text]} {
        error "no line matches $pattern"
    }
    write_file $copy $text
    return $copy
}

#-----------------------------------------------------------------------
# current case
#-----------------------------------------------------------------------

test hold-1.1 {the stored hold case matches the extracted netlist} -body {
    generate --check
} -match glob -result {0 {*matches build/extracted/detff_jk_x1.spice}}

#-----------------------------------------------------------------------
# stale cases
#-----------------------------------------------------------------------

test hold-2.1 {a figure changed in its last digit is stale} -body {
    generate --check --out [changed_case {^(tcq_late_rise_ps\s+=\s+\S+)\d(e\S+)$} {\1 9\2}]
} -match glob -result {1 *is stale*}

test hold-2.2 {another netlist hash is stale} -body {
    generate --check --out [changed_case {SHA-256 \S+$} {SHA-256 0000000000000000}]
} -match glob -result {1 *is stale*}

test hold-2.3 {a line left out is stale} -body {
    generate --check --out [changed_case {^q_early_fall .*\n} {}]
} -match glob -result {1 *is stale*}

#-----------------------------------------------------------------------
# missing and garbled input
#-----------------------------------------------------------------------

test hold-3.1 {a missing case file fails} -body {
    generate --check --out [file join [scratch] none.out]
} -match glob -result {1 *no case file*}

test hold-3.2 {a missing netlist fails} -body {
    generate --check --netlist [file join [scratch] none.spice]
} -match glob -result {1 *no netlist /*none.spice*}

test hold-3.3 {a netlist without the cell fails} -body {
    set garbled [file join [scratch] garbled.spice]
    write_file $garbled "* no cell here\n.subckt other A B\nR1 A B 1k\n.ends other\n"
    generate --check --netlist $garbled
} -match glob -result {1 *generate.tcl: *}

test hold-3.4 {an unknown argument fails} -body {
    generate --corner slow
} -match glob -result {1 *unknown argument*}

remove_scratch
cleanupTests
