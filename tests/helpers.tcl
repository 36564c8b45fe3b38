#-----------------------------------------------------------------------
# helpers.tcl   shared procedures for the KADET unit tests
#-----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# Scratch folders live outside the project, one tree a test process,
# so that the tests leave nothing in build/.  Each test file removes
# its tree at the end with remove_scratch.
set scratch_tree [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                      kadet-test-[pid]]
set scratch_count 0

proc scratch {} {
    global scratch_tree scratch_count
    set folder [file join $scratch_tree [incr scratch_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc remove_scratch {} {
    global scratch_tree
    file delete -force $scratch_tree
}

# Copy of the project's sources (no build/, no .git) in a scratch folder,
# for tests that run kadet.tcl on changed or broken input.
proc project_copy {} {
    global root
    set folder [scratch]
    foreach item {kadet.tcl Makefile tcl cells mag spice lef verilog signoff benches} {
        file copy [file join $root $item] [file join $folder $item]
    }
    return $folder
}

# Runs a Tcl script in a child tclsh and returns {status stdout stderr}.
proc child {args} {
    set out [file tempfile out_path]
    set err [file tempfile err_path]
    close $out
    close $err
    set status 0
    if {[catch {exec [info nameofexecutable] {*}$args > $out_path 2> $err_path} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    set stdout [read_file $out_path]
    set stderr [read_file $err_path]
    file delete $out_path $err_path
    return [list $status $stdout $stderr]
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs kadet.tcl and returns {status stderr-line-count stderr}.
proc kadet {args} {
    global root
    kadet_in $root {*}$args
}

# Runs kadet.tcl of a project copy, the same way.
proc kadet_in {folder args} {
    lassign [child [file join $folder kadet.tcl] {*}$args] status stdout stderr
    set lines [llength [split [string trim $stderr] \n]]
    return [list $status $lines [string trim $stderr]]
}

# Loads the library procedures into a child script rooted at a scratch
# folder, runs body there, and returns {status stdout stderr}.
proc in_scratch {scratch body} {
    global root
    set script [file join $scratch run.tcl]
    write_file $script "
        namespace eval kadet {variable root [list $scratch]}
        source [list [file join $root tcl library.tcl]]
        source [list [file join $root tcl views.tcl]]
        source [list [file join $root tcl heights.tcl]]
        source [list [file join $root tcl pins.tcl]]
        source [list [file join $root tcl ngspice.tcl]]
        source [list [file join $root tcl char.tcl]]
        source [list [file join $root tcl results.tcl]]
        source [list [file join $root tcl liberty.tcl]]
        source [list [file join $root tcl specify.tcl]]
        source [list [file join $root tcl datasheet.tcl]]
        source [list [file join $root tcl block.tcl]]
        kadet::guard {
            $body
        }
    "
    return [child $script]
}

#-----------------------------------------------------------------------
# ngspice runs and the whole sign-off report
#-----------------------------------------------------------------------

# Runs a deck in a scratch folder through the project's ngspice runner
# (tcl/ngspice.tcl must be sourced); returns the log, or fails on an
# ngspice error.
proc spice {deck} {
    set folder [scratch]
    kadet::ngspice::spiceinit $folder
    write_file $folder/deck.sp $deck
    if {[catch {kadet::ngspice::run $folder deck.sp} log]} {
        error "ngspice failed in $folder: $log"
    }
    return $log
}

# Value that ngspice printed as NAME = VALUE; -1 for a failed measure.
proc printed {log name} {
    if {[regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
        return $value
    }
    if {[regexp -line "meas.* $name .*failed" $log]} {
        return -1
    }
    error "ngspice printed no $name"
}

# Header of a second simulation's deck: the kit's MOS models at the
# corner, its temperature and VDD, and the netlist.
proc spice_header {corner netlist} {
    return [join [list "* second simulation" {*}[kadet::ngspice::header $corner [list $netlist]]] \n]
}

# Value of a spec row at a corner in a sign-off report folder, in unit,
# read as kadet.tcl study reads it (tcl/study.tcl must be sourced).
proc spec_value {report row corner unit} {
    kadet::study::figure [kadet::study::read_values $report] $row $corner $unit
}
