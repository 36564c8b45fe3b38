#-----------------------------------------------------------------------
# library.tcl   KADET cell list, kit and paths
#-----------------------------------------------------------------------

namespace eval kadet {
    variable kit    ihp-sg13g2
    variable config signoff/kadet.toml

    # drawn cells, in the order that views and the batched GDS use
    variable cells {inv_x2 buf_x4 tiehilo}

    variable corners {typ slow}
}

proc kadet::fail {message {status 2}} {
    puts stderr "kadet: $message"
    exit $status
}

proc kadet::root {} {
    variable root
    return $root
}

proc kadet::path {args} {
    return [file join [root] {*}$args]
}

proc kadet::cell_list {name} {
    variable cells
    if {$name eq "all"} {
        return $cells
    }
    if {$name ni $cells} {
        fail "unknown cell '$name' (cells: [join $cells {, }])"
    }
    return [list $name]
}

# Whole text of a file that must exist.
proc kadet::read_text {file what} {
    if {![file exists $file]} {
        fail "$what is missing: $file" 1
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

proc kadet::magicrc {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set" 1
    }
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} {
        fail "the kit's Magic start-up file is missing: $rc" 1
    }
    return $rc
}

# Fresh run folder under build/run; an old one is removed first.
proc kadet::run_folder {name} {
    set folder [path build run $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs a Magic script in batch mode inside a run folder.  Magic exits 0
# after most script errors, so the script ends by writing a marker file
# and its absence counts as a failure.
proc kadet::magic {folder body} {
    set script [file join $folder run.tcl]
    set marker [file join $folder done]
    set handle [open $script w]
    puts $handle "cd [list $folder]"
    puts $handle "if {\[catch {\n$body\n} message\]} {puts stderr \"kadet: \$message\"; quit -noprompt}"
    puts $handle "close \[open [list $marker] w\]"
    puts $handle "quit -noprompt"
    close $handle
    set log [file join $folder magic.log]
    if {[catch {exec magic -dnull -noconsole -rcfile [magicrc] $script >& $log} message]} {
        fail "Magic failed in $folder: $message" 1
    }
    if {![file exists $marker]} {
        fail "Magic stopped early, see $log" 1
    }
}

# Moves finished files into place only after every step has worked.
proc kadet::commit {pairs} {
    foreach {from to} $pairs {
        if {![file exists $from]} {
            fail "expected output is missing: $from" 1
        }
    }
    foreach {from to} $pairs {
        file mkdir [file dirname $to]
        file rename -force $from $to
    }
}
