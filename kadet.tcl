#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# kadet.tcl   KADET library build commands
#-----------------------------------------------------------------------

namespace eval kadet {
    variable root [file dirname [file normalize [info script]]]
}

source [file join $kadet::root tcl library.tcl]
source [file join $kadet::root tcl views.tcl]
source [file join $kadet::root tcl heights.tcl]
source [file join $kadet::root tcl pins.tcl]
source [file join $kadet::root tcl ngspice.tcl]
source [file join $kadet::root tcl char.tcl]
source [file join $kadet::root tcl results.tcl]
source [file join $kadet::root tcl liberty.tcl]
source [file join $kadet::root tcl specify.tcl]
source [file join $kadet::root tcl datasheet.tcl]
source [file join $kadet::root tcl block.tcl]
source [file join $kadet::root tcl study.tcl]
source [file join $kadet::root tcl sizing.tcl]

proc kadet::usage {} {
    return "usage: tclsh kadet.tcl \[--kit ihp-sg13g2\] draw|views CELL|all | drc all | heights | pins | char --corner typ|slow | block | study | size CELL | install"
}

proc kadet::main {argv} {
    variable kit

    # options
    set words {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            --kit {
                if {![llength $argv]} {
                    fail "--kit needs a value"
                }
                set argv [lassign $argv value]
                if {$value ne $kit} {
                    fail "unknown kit '$value' (this library is drawn for $kit only)"
                }
            }
            --help - -h {
                puts [usage]
                exit 0
            }
            -* {
                fail "unknown option '$word'"
            }
            default {
                set words [list $word {*}$argv]
                break
            }
        }
    }
    if {![llength $words]} {
        fail [usage]
    }
    set words [lassign $words command]

    switch -- $command {
        draw - views {
            if {[llength $words] != 1} {
                fail "$command takes one cell name or 'all'"
            }
            set list [cell_list [lindex $words 0]]
            take_lock
            each_cell $command $list
        }
        drc {
            if {$words ne "all"} {
                fail "drc takes 'all'"
            }
            take_lock
            drc
        }
        heights {
            if {[llength $words]} {
                fail "heights takes no arguments"
            }
            variable cells
            variable unlisted
            set lefs [lmap cell $cells {path lef $cell.lef}]
            if {[check_heights [path signoff kadet.limits.toml] $lefs $unlisted]} {
                fail "a cell misses its template height or site width" 1
            }
        }
        pins {
            if {[llength $words]} {
                fail "pins takes no arguments"
            }
            variable cells
            if {[check_pins [lmap cell $cells {path lef $cell.lef}]]} {
                fail "a pin misses its Via1 landing or touches an obstruction" 1
            }
        }
        char {
            char::command $words
        }
        block {
            if {[llength $words]} {
                fail "block takes no arguments"
            }
            take_lock
            block
        }
        study {
            study::command $words
        }
        size {
            sizing::command $words
        }
        install {
            if {[llength $words]} {
                fail "install takes no arguments"
            }
            take_lock
            install
        }
        default {
            fail "unknown command '$command'"
        }
    }
}

# Runs a step for each cell.  A cell that fails prints its one line and
# the others are still built; the command then fails with status 1.
proc kadet::each_cell {command list} {
    set failed 0
    foreach cell $list {
        if {[catch {$command $cell} message options]} {
            lassign [failure $message $options] status text
            puts stderr "kadet: $text"
            incr failed
        }
    }
    if {$failed} {
        release_lock
        exit 1
    }
}

cd $kadet::root
kadet::guard {kadet::main $argv}
