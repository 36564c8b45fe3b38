#-----------------------------------------------------------------------
# library.tcl   KADET cell list, kit, paths, failures and the build lock
#-----------------------------------------------------------------------

namespace eval kadet {
    variable kit    ihp-sg13g2
    variable config signoff/kadet.toml

    # kit folder when PDK_ROOT is not set, as the README names it
    variable pdk_root_default /opt/pdk

    # every cell, each described in cells/CELL.tcl, in the order of the
    # Liberty, the views and the batched GDS
    variable cells {inv_x2 buf_x4 tiehilo fill_1 fill_2 antenna_3 detff_jk_x1 detff_pe_x1}

    # cells that the specification has no height row for, held to the
    # height that all its rows give
    variable unlisted {antenna_3}

    variable corners {typ slow}

    # width of the site kadet_core, um
    variable site_width 0.48

    # build lock file while this process holds it
    variable lock ""
}

#-----------------------------------------------------------------------
# failures
#-----------------------------------------------------------------------

# Stops the current step.  guard prints the message as one line and
# exits with the status; a caller that goes on (views all) catches it.
proc kadet::fail {message {status 2}} {
    return -code error -errorcode [list KADET $status] $message
}

# Status and one-line text of a caught failure.  A Tcl error that is
# not a KADET failure counts as status 1, first line only.
proc kadet::failure {message options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "KADET"} {
        set status [lindex $code 1]
    } else {
        set status 1
    }
    return [list $status [lindex [split $message \n] 0]]
}

# Runs body at the caller's level.  A failure prints one line on stderr,
# releases the build lock and exits with its status.
proc kadet::guard {body} {
    if {[catch {uplevel 1 $body} message options]} {
        lassign [failure $message $options] status text
        release_lock
        puts stderr "kadet: $text"
        exit $status
    }
    release_lock
}

#-----------------------------------------------------------------------
# paths
#-----------------------------------------------------------------------

proc kadet::root {} {
    variable root
    return $root
}

proc kadet::path {args} {
    return [file join [root] {*}$args]
}

# Path relative to the project's root, for messages.
proc kadet::relative {file} {
    set prefix [root]/
    if {[string first $prefix $file] == 0} {
        return [string range $file [string length $prefix] end]
    }
    return $file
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
    if {![file isfile $file]} {
        fail "$what is missing: [relative $file]" 1
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# Keys and values of a list read from file, each key once; what names
# the list in a message, or nothing for the file's top level.
proc kadet::pairs {value what file} {
    set name [expr {$what eq "" ? $file : "$file: $what"}]
    if {[catch {llength $value} count] || $count % 2} {
        fail "$name is not a list of keys and values" 1
    }
    set found {}
    foreach {key item} $value {
        if {[dict exists $found $key]} {
            fail "$name has $key twice" 1
        }
        dict set found $key $item
    }
    return $found
}

proc kadet::write_text {file text} {
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

#-----------------------------------------------------------------------
# kit
#-----------------------------------------------------------------------

# Kit folder: PDK_ROOT, or the default when it is unset or empty.  The
# value is put back into the environment for signoff and Magic.
proc kadet::pdk_root {} {
    global env
    variable pdk_root_default
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        set env(PDK_ROOT) $pdk_root_default
    }
    return $env(PDK_ROOT)
}

proc kadet::magicrc {} {
    variable kit
    set rc [file join [pdk_root] $kit libs.tech magic $kit.magicrc]
    if {![file exists $rc]} {
        fail "the kit's Magic start-up file is missing: $rc (PDK_ROOT is [pdk_root])" 1
    }
    return $rc
}

#-----------------------------------------------------------------------
# build folder and lock
#-----------------------------------------------------------------------

# The build folder, made if needed.  Anything else at its path (a file,
# a folder that can't be written) stops the step with one line.
proc kadet::build_folder {} {
    set folder [path build]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        fail "can't write the build folder: [relative $folder] is a file" 1
    }
    if {[catch {file mkdir $folder} message]} {
        fail "can't write the build folder: $message" 1
    }
    return $folder
}

# Takes build/lock for this process.  A lock held by a running process
# stops the step with one line; a lock left by a process that has ended
# is taken over.  Two processes that find the same stale lock at the
# same moment could both take it; that needs a crash first.
proc kadet::take_lock {} {
    variable lock
    set file [file join [build_folder] lock]
    foreach try {1 2} {
        if {![catch {open $file {WRONLY CREAT EXCL}} handle]} {
            puts $handle [pid]
            close $handle
            set lock $file
            return
        }
        if {[catch {set text [string trim [read_text $file "build lock"]]}]} {
            continue
        }
        if {![string is integer -strict $text] || $text <= 0} {
            fail "unreadable build lock [relative $file]; remove it if no build runs" 1
        }
        if {[file exists /proc/$text]} {
            fail "another build (process $text) holds [relative $file]; wait for it to end" 1
        }
        file delete $file
    }
    fail "can't take the build lock [relative $file]" 1
}

proc kadet::release_lock {} {
    variable lock
    if {$lock ne ""} {
        file delete $lock
        set lock ""
    }
}

# Fresh run folder under build/run; an old one is removed first.
proc kadet::run_folder {name} {
    build_folder
    set folder [path build run $name]
    if {[catch {
        file delete -force $folder
        file mkdir $folder
    } message]} {
        fail "can't make the run folder [relative $folder]: $message" 1
    }
    return $folder
}

#-----------------------------------------------------------------------
# Magic
#-----------------------------------------------------------------------

# Runs a Magic script in batch mode inside a run folder.  Magic exits 0
# after most script errors, so the script ends by writing a marker file
# and its absence counts as a failure; a script error is kept in the
# file 'error' and named in the message.
proc kadet::magic {folder body} {
    set script [file join $folder run.tcl]
    set marker [file join $folder done]
    set error  [file join $folder error]
    set handle [open $script w]
    puts $handle "cd [list $folder]"
    puts $handle "if {\[catch {\n$body\n} message\]} {"
    puts $handle "    set handle \[open [list $error] w\]"
    puts $handle "    puts \$handle \$message"
    puts $handle "    close \$handle"
    puts $handle "    quit -noprompt"
    puts $handle "}"
    puts $handle "close \[open [list $marker] w\]"
    puts $handle "quit -noprompt"
    close $handle
    set rc [magicrc]
    set log [file join $folder magic.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script >& $log} message]} {
        fail "Magic failed in [relative $folder]: [lindex [split $message \n] 0]" 1
    }
    if {[file exists $error]} {
        set text [string trim [read_text $error "Magic error"]]
        fail "Magic stopped: [lindex [split $text \n] 0] (log: [relative $log])" 1
    }
    if {![file exists $marker]} {
        fail "Magic stopped early (log: [relative $log])" 1
    }
    return $log
}

# Moves finished files into place only after every step has worked.
proc kadet::commit {pairs} {
    foreach {from to} $pairs {
        if {![file exists $from]} {
            fail "expected output is missing: [relative $from]" 1
        }
    }
    foreach {from to} $pairs {
        file mkdir [file dirname $to]
        file rename -force $from $to
    }
}

# Paragraph broken at spaces into lines of at most width characters,
# never between a number and its unit.  A \x01 in text is a space that
# must not break.
proc kadet::wrap {text width} {
    set lines {}
    set line ""
    regsub -all {([0-9]) (ps|ns|fF|pF|fJ|pW|mV|MHz|Mb/s|um2|V|C)\M} $text "\\1\x01\\2" text
    foreach word [split $text " "] {
        set word [string map {\x01 " "} $word]
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return $lines
}
