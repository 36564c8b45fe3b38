#-----------------------------------------------------------------------
# helpers.tcl   shared procedures for the KADET unit tests
#-----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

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
    lassign [child [file join $root kadet.tcl] {*}$args] status stdout stderr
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
        $body
    "
    return [child $script]
}
