#-----------------------------------------------------------------------
# ngspice.tcl   KADET ngspice runner: corners, deck headers, job pool
#-----------------------------------------------------------------------

namespace eval kadet::ngspice {
    # corners of every ngspice run, with the Liberty name of each; the
    # locked limits file must agree where it names a corner
    variable corners {
        typ  {process tt vdd 1.20 temp 25  library kadet_typ_1p20V_25C}
        slow {process ss vdd 1.08 temp 125 library kadet_slow_1p08V_125C}
        fast {process ff vdd 1.32 temp -40 library kadet_fast_1p32V_m40C}
    }

    # pool state
    variable queue      {}
    variable running    0
    variable done_count 0
    variable total      0
    variable failed     {}
    variable callback   {}
    variable label      ""
    variable started
    variable logs
}

#-----------------------------------------------------------------------
# corners
#-----------------------------------------------------------------------

# Corners of the locked limits file, each a dict of its keys.
proc kadet::ngspice::locked_corners {{file ""}} {
    if {$file eq ""} {
        set file [kadet::path signoff kadet.limits.toml]
    }
    set text [kadet::read_text $file "limits file"]
    set found {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        set entry {}
        foreach line [split $block \n] {
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
                dict set entry $key $value
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                kadet::fail "[kadet::relative $file]: a corner has no $key" 1
            }
        }
        dict set found [dict get $entry name] $entry
    }
    return $found
}

# One corner as {name process vdd temp library}.  A corner that the
# limits file also names must have its process, supply and temperature.
proc kadet::ngspice::corner {name {limits ""}} {
    variable corners
    if {![dict exists $corners $name]} {
        kadet::fail "unknown corner '$name' (corners: [join [dict keys $corners] {, }])"
    }
    set entry [dict merge [list name $name] [dict get $corners $name]]
    set locked [locked_corners $limits]
    if {[dict exists $locked $name]} {
        foreach key {process vdd temp} {
            set wanted [dict get $locked $name $key]
            set value [dict get $entry $key]
            if {$key eq "process" ? $value ne $wanted
                    : ![string is double -strict $wanted] || $value != $wanted} {
                kadet::fail "corner $name: the runner's $key is $value, the limits file's is $wanted" 1
            }
        }
    }
    return $entry
}

# Span of the runner's corners, the supplies and temperatures that the
# cells are meant for, as {vdd {LEAST MOST} temp {LEAST MOST}}, each
# number as the corners spell it.
proc kadet::ngspice::span {} {
    variable corners
    set found {}
    foreach key {vdd temp} {
        set values [lsort -real [lmap {name entry} $corners {dict get $entry $key}]]
        dict set found $key [list [lindex $values 0] [lindex $values end]]
    }
    return $found
}

#-----------------------------------------------------------------------
# deck pieces
#-----------------------------------------------------------------------

proc kadet::ngspice::folder {} {
    return [file join [kadet::pdk_root] ihp-sg13g2 libs.tech ngspice]
}

proc kadet::ngspice::models {process} {
    set file [file join [folder] models cornerMOSlv.lib]
    if {![file exists $file]} {
        kadet::fail "the kit's device models are missing: $file" 1
    }
    return ".lib $file mos_$process"
}

# Opening lines of a deck after its title: the corner's models,
# temperature and supply, and each netlist.
proc kadet::ngspice::header {corner netlists} {
    set lines [list [models [dict get $corner process]] \
                   ".temp [dict get $corner temp]" \
                   ".param vdd=[dict get $corner vdd]"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    return $lines
}

# Compiled models that the kit's own .spiceinit loads, by full path.
proc kadet::ngspice::osdi {} {
    set kit [file join [folder] .spiceinit]
    set text [kadet::read_text $kit "the kit's ngspice start-up"]
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*osdi\s+'?([^'\s]+)'?\s*$} $line -> path]} continue
        set path [string map [list {$PDK_ROOT} [kadet::pdk_root] {$PDK} ihp-sg13g2] $path]
        if {![file isfile $path]} {
            kadet::fail "the kit's ngspice start-up loads $path, which is missing" 1
        }
        lappend found $path
    }
    if {![llength $found]} {
        kadet::fail "the kit's ngspice start-up $kit loads no compiled model" 1
    }
    return $found
}

# Start-up file of a run folder: one thread, HSPICE behaviour for the
# kit's model cards, and every compiled model of the kit.
proc kadet::ngspice::spiceinit {folder} {
    set lines [list "* ngspice start-up for one KADET run" \
                   "set num_threads=1" "set ngbehavior=hsa"]
    foreach path [osdi] {
        lappend lines "osdi '$path'"
    }
    kadet::write_text [file join $folder .spiceinit] [join $lines \n]\n
}

#-----------------------------------------------------------------------
# job pool
#-----------------------------------------------------------------------

proc kadet::ngspice::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Runs every job, at most limit at a time.  A job is a dict with its
# run folder (folder), its deck in that folder (deck) and a label for
# the progress lines; ngspice's output goes to ngspice.out in the
# folder.  After a clean exit, done is called with the job and the
# output's path, and an error that it raises fails the job.  Returns
# the failures as {job message ...}.  There is no time-out: each deck
# limits its own work by count.
proc kadet::ngspice::pool {jobs limit done {prefix ""}} {
    global env
    variable queue $jobs
    variable running 0
    variable done_count 0
    variable total [llength $jobs]
    variable failed {}
    variable callback $done
    variable label $prefix
    if {![string is integer -strict $limit] || $limit < 1} {
        kadet::fail "ngspice jobs at a time must be a whole number above 0" 1
    }
    if {[auto_execok ngspice] eq ""} {
        kadet::fail "ngspice is not on PATH" 1
    }
    set env(OMP_NUM_THREADS) 1
    while {$running < $limit && [llength $queue]} {
        launch
    }
    while {$running} {
        vwait kadet::ngspice::running
    }
    return $failed
}

# ngspice's output comes through the pipe and is copied into the run
# folder.  A shell redirection would close the pipe at the start, and
# the close that waits for the process would then hold up every other
# job.
proc kadet::ngspice::launch {} {
    variable queue
    variable running
    variable started
    variable logs
    variable failed
    variable done_count
    while {[llength $queue]} {
        set queue [lassign $queue job]
        set folder [dict get $job folder]
        set deck [dict get $job deck]
        if {![file isfile [file join $folder $deck]] || ![file isfile [file join $folder .spiceinit]]} {
            lappend failed $job "no deck $deck or no .spiceinit in [kadet::relative $folder]"
            incr done_count
            continue
        }
        set here [pwd]
        cd $folder
        set status [catch {open [list | ngspice -b $deck 2>@1] r} pipe]
        cd $here
        if {$status} {
            lappend failed $job "ngspice did not start: $pipe"
            incr done_count
            continue
        }
        set logs($pipe) [open [file join $folder ngspice.out] w]
        fconfigure $pipe -blocking 0 -translation binary
        fconfigure $logs($pipe) -translation binary
        set started($pipe) [clock milliseconds]
        fileevent $pipe readable [list kadet::ngspice::finished $pipe $job]
        incr running
        return
    }
}

proc kadet::ngspice::finished {pipe job} {
    variable queue
    variable running
    variable done_count
    variable total
    variable failed
    variable started
    variable logs
    variable callback
    variable label
    puts -nonewline $logs($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $logs($pipe)
    unset logs($pipe)
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set seconds [expr {([clock milliseconds] - $started($pipe)) / 1000}]
    unset started($pipe)
    set log [file join [dict get $job folder] ngspice.out]
    if {$status} {
        lappend failed $job "ngspice failed ([lindex [split $message \n] 0]); see [kadet::relative $log]"
    } elseif {[llength $callback] && [catch {{*}$callback $job $log} message options]} {
        lappend failed $job [lindex [kadet::failure $message $options] 1]
    }
    incr done_count
    if {$label ne ""} {
        set name [expr {[dict exists $job label] ? [dict get $job label] : [file tail [dict get $job folder]]}]
        puts "$label: $done_count of $total done ($name, $seconds s)"
        flush stdout
    }
    incr running -1
    launch
}

# One deck in its own folder, which must hold the deck and its
# .spiceinit; returns ngspice's output, and stops when ngspice fails.
proc kadet::ngspice::run {folder deck} {
    set failures [pool [list [dict create folder $folder deck $deck]] 1 {}]
    if {[llength $failures]} {
        kadet::fail [lindex $failures 1] 1
    }
    return [kadet::read_text [file join $folder ngspice.out] "ngspice output"]
}
