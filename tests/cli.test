#-----------------------------------------------------------------------
# cli.test   kadet.tcl argument handling
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# refused commands
test cli-1.1 {no command} -body {
    kadet
} -result {2 1 {kadet: usage: tclsh kadet.tcl [--kit ihp-sg13g2] draw|views CELL|all | drc all | heights | pins | char --corner typ|slow | block | study | size CELL | install}}

test cli-1.2 {unknown command} -body {
    kadet frobnicate all
} -match glob -result {2 1 {kadet: unknown command 'frobnicate'}}

test cli-1.3 {unknown cell} -body {
    kadet views inv_x3
} -match glob -result {2 1 {kadet: unknown cell 'inv_x3'*}}

test cli-1.4 {unknown kit} -body {
    kadet --kit nokit views all
} -match glob -result {2 1 {kadet: unknown kit 'nokit'*}}

test cli-1.5 {kit option without a value} -body {
    kadet --kit
} -result {2 1 {kadet: --kit needs a value}}

test cli-1.6 {unknown option} -body {
    kadet --fast views all
} -match glob -result {2 1 {kadet: unknown option '--fast'}}

test cli-1.7 {drc takes only all} -body {
    kadet drc inv_x2
} -result {2 1 {kadet: drc takes 'all'}}

test cli-1.8 {views takes one cell} -body {
    kadet views inv_x2 buf_x4
} -result {2 1 {kadet: views takes one cell name or 'all'}}

test cli-1.9 {install takes no arguments} -body {
    kadet install all
} -result {2 1 {kadet: install takes no arguments}}

test cli-1.10 {pins takes no arguments} -body {
    kadet pins inv_x2
} -result {2 1 {kadet: pins takes no arguments}}

test cli-1.11 {block takes no arguments} -body {
    kadet block pipeline
} -result {2 1 {kadet: block takes no arguments}}

test cli-1.12 {block without the cells' GDS stops with one line} -setup {
    set folder [project_copy]
    file copy [file join $root block] [file join $folder block]
    file copy [file join $root platform] [file join $folder platform]
} -body {
    kadet_in $folder block
} -result {1 1 {kadet: no GDS of inv_x2 in build/gds: run 'tclsh kadet.tcl views all' first}}

test cli-1.13 {block without OpenROAD-flow-scripts stops with one line} -setup {
    set folder [project_copy]
    set saved [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
    set env(FLOW_HOME) [file join $folder noflow]
} -body {
    kadet_in $folder block
} -cleanup {
    set env(FLOW_HOME) $saved
} -match glob -result {1 1 {kadet: no OpenROAD-flow-scripts in */noflow (set FLOW_HOME)}}

# the named kit is accepted
test cli-2.1 {the drawn kit is accepted} -body {
    lindex [kadet --kit ihp-sg13g2 --help] 0
} -result 0

# refused commands leave built files alone: a project copy whose build
# holds an inv_x2 LEF that 'views inv_x2' would overwrite
foreach {number words} {
    3.1 {--kit nokit views inv_x2}
    3.2 {views inv_x2 buf_x4}
    3.3 {--fast views inv_x2}
} {
    test cli-$number "'$words' is refused and overwrites nothing" -setup {
        set folder [project_copy]
        write_file $folder/build/lef/inv_x2.lef "sentinel"
    } -body {
        lassign [kadet_in $folder {*}$words] status
        list $status [read_file $folder/build/lef/inv_x2.lef] \
            [lsort [glob -tails -directory $folder/build *]]
    } -result {2 sentinel lef}
}

remove_scratch
cleanupTests
