#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# sizing.tcl   DETFF sizing sweeps on the bench decks
#-----------------------------------------------------------------------

package require sha256

namespace eval sizing {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname [file dirname $script]]]
    variable kit    ihp-sg13g2

    variable corners {
        typ  {process tt vdd 1.20 temp 25}
        slow {process ss vdd 1.08 temp 125}
        fast {process ff vdd 1.32 temp -40}
    }

    # Q within this fraction of VDD from the written value's rail
    variable rail_fraction 0.1

    # max_capacitance is the extracted netlist's largest load at the
    # slow corner less 30%, rounded down to 5 fF, because the extraction
    # holds no wire resistance and the models no mismatch
    variable load_margin 0.30
    variable load_grain  5

    # every capture case, with the value that Q must hold after it
    variable cases {init 0 fall1 1 rise0 0 hold 0 rise1 1 fall0 0}
    variable holds {high1 1 low0 0 high0 0 low1 1}

    # a run that is still going after this is stopped and fails
    variable run_seconds 600

    # ------------------------------------------------------------------
    # Cells
    # ------------------------------------------------------------------

    # long_stage is the delay-chain stage whose long channel sets the
    # pulse width.  The load search of detff_pe_x1 tops out at the kit
    # flip-flop's max_capacitance (300 fF).
    variable cells {}
    dict set cells detff_pe_x1 {
        capture    capture_detff_pe_x1
        retain     retain_detff_pe_x1
        long_stage {XI15N XI15P}
        load_first 10
        load_step  10
        load_count 30
        slews      {50 100 200 400 800 1600}
        sweeps {
            length {0.6 0.8 1.0 1.2 1.4}
            base   {{0.385 0.54} {0.54 0.755} {0.77 1.08}}
            m20    {0.30 0.50 0.80}
        }
    }

    # detff_jk_x1 buffers Q from the latch and captures well past the
    # kit's 300 fF, so its load search goes on to 600 fF.  Its clock
    # slews go on to 3200 ps because it captured at 1600 ps, and its
    # length sweep runs with 800 ps clock edges at max_capacitance,
    # because a short pulse fails on slow edges.
    dict set cells detff_jk_x1 {
        capture    capture_detff_jk_x1
        retain     retain_detff_jk_x1
        long_stage {XI9N XI9P}
        load_first 20
        load_step  20
        load_count 30
        slews      {50 100 200 400 800 1600 2400 3200}
        length_slew 800
        sweeps {
            length {0.5 0.6 0.8 1.0 1.2}
            m12    {0.40 0.54 0.75}
            i12    {0.30 0.40 0.50 0.60 0.80}
            m8     {0.32 0.36 0.50 0.70}
            m10    {0.50 0.70}
        }
    }

    variable runs    {}
    variable by_text {}
    variable count   0
}

# Makes a cell of the cells dict the one that every procedure below
# works on, with its own run tree.
proc sizing::use_cell {name} {
    variable cells
    variable root
    variable cell
    variable run_tree
    variable runs
    variable by_text
    variable count
    variable schematic_text
    variable extracted_text
    if {![dict exists $cells $name]} {
        error "unknown cell $name, expected [join [dict keys $cells] { or }]" {} USAGE
    }
    set cell $name
    foreach key {capture retain long_stage load_first load_step load_count slews sweeps} {
        variable $key [dict get $cells $name $key]
    }
    set run_tree [file join $root build sizing $name]

    set runs    {}
    set by_text {}
    set count   0
    unset -nocomplain schematic_text extracted_text
}

# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

proc sizing::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc sizing::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------

# Index of a device's line in a netlist split into lines.
proc sizing::device_index {lines device} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $device]} {
        error "device name $device is not a SPICE instance name"
    }
    set found [lsearch -all -regexp -nocase $lines "^$device\\s"]
    if {[llength $found] != 1} {
        error "device $device: [llength $found] lines in the netlist, one expected"
    }
    return [lindex $found 0]
}

# w= or l= of a device, in um.
proc sizing::device_size {netlist device key} {
    set lines [split $netlist \n]
    set line [lindex $lines [device_index $lines $device]]
    if {![regexp -nocase "\\s$key=(\\S+)u(\\s|$)" $line -> value]
        || ![string is double -strict $value]} {
        error "device $device has no $key= in um"
    }
    return $value
}

# Sets w= or l= (in um) of named devices.  changes is a flat list of
# device, key and value.
proc sizing::resize {netlist changes} {
    if {[llength $changes] % 3 != 0} {
        error "size changes must come as device, key and value: $changes"
    }
    set lines [split $netlist \n]
    foreach {device key value} $changes {
        set index [device_index $lines $device]
        if {$key ni {w l}} {
            error "device $device: size key $key is not w or l"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "device $device: $key=$value is not a positive number of um"
        }

        set line [lindex $lines $index]
        if {[regsub -nocase "\\s$key=\\S+" $line " $key=[format %g $value]u" line] != 1} {
            error "device $device has no $key= to set"
        }
        lset lines $index $line
    }
    return [join $lines \n]
}

# Sets the value of one .param line of a deck.
proc sizing::set_param {deck name value} {
    set count [regsub -all -line -nocase "^(\\.param\[ \t\]+$name\[ \t\]*=\[ \t\]*)\\S+\[ \t\]*$" $deck "\\1$value" deck]
    if {$count != 1} {
        error "the deck has $count .param lines for $name, one expected"
    }
    return $deck
}

# Value of one .param line of a deck, in fF or ps, without its unit.
proc sizing::deck_value {deck name unit} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\d+(?:\\.\\d+)?)[string index $unit 0]\\s*\$" $deck -> value]} {
        error "the capture deck has no .param $name in $unit"
    }
    return $value
}

proc sizing::model_library {} {
    global env
    variable kit
    set pdk_root /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set pdk_root $env(PDK_ROOT)
    }
    return [file join $pdk_root $kit libs.tech ngspice]
}

# The bench deck with the corner's models, temperature, supply and the
# cell netlist in front, and its .param lines set from params.
proc sizing::deck_text {bench corner params} {
    variable root
    variable corners
    variable cell
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    set deck [read_text [file join $root benches $bench.sp] "bench deck"]
    foreach {name value} $params {
        set deck [set_param $deck $name $value]
    }

    set lines [split $deck \n]
    dict with corners $corner {
        set header [list \
            [lindex $lines 0] \
            "* sizing run at $process, $vdd V, $temp C" \
            ".lib [file join [model_library] models cornerMOSlv.lib] mos_$process" \
            ".temp $temp" \
            ".param vdd=$vdd" \
            ".include $cell.spice"]
    }
    return [join [concat $header [lrange $lines 1 end]] \n]
}

proc sizing::spiceinit {} {
    return [join [list \
        "set ngbehavior=hsa" \
        "set num_threads=1" \
        "osdi '[file join [model_library] osdi psp103.osdi]'"] \n]\n
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Figures printed by one ngspice run, as a dict of name to number, or
# to "failed" for a measure that found nothing.  Any other error, an
# unread line among the measurements, or an output cut short fails.
proc sizing::parse_output {text status} {
    if {$status != 0} {
        error "ngspice exited with status $status"
    }
    set figures {}
    set section none
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*Measurements for Transient Analysis} $line]} {
            if {$section ne "none"} {
                error "a second measurement section"
            }
            set section measurements
            continue
        }
        if {[regexp {^Total analysis time} $line]} {
            if {$section ne "measurements"} {
                error "no measurement section before the end of the run"
            }
            set section done
            continue
        }

        # failed measures, before or in the measurement section
        if {[regexp {^Error: measure\s+(\w+)\s} $line -> name]} {
            dict set figures [string tolower $name] failed
            continue
        }
        if {[regexp {^\s*\.meas\S*\s.*failed!$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error|fatal|aborted|timestep too small} $line]} {
            error "ngspice error: [string trim $line]"
        }
        if {$section ne "measurements" || $line eq ""} {
            continue
        }

        # a param measure over a failed one
        if {[regexp {^Netlist line no\. \d+:$|^Undefined parameter \[\w+\]$|^ Expression err: |^Cannot compute substitute$} $line]} {
            continue
        }
        if {![regexp {^(\w+)\s+=\s+(\S+)(.*)$} $line -> name value rest]} {
            error "unread line among the measurements: $line"
        }
        set name [string tolower $name]
        if {$value eq "failed" && [string trim $rest] eq ""} {
            dict set figures $name failed
            continue
        }
        if {![string is double -strict $value]
            || ![regexp {^(\s+targ=\s*\S+\s+trig=\s*\S+)?$} $rest]} {
            error "unread figure line: $line"
        }
        if {[dict exists $figures $name] && [dict get $figures $name] ne "failed"} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    if {$section eq "none"} {
        error "no measurements in the output"
    }
    if {$section ne "done"} {
        error "the output ends inside the measurements"
    }
    return $figures
}

# A figure that may have failed, as a number or "failed".
proc sizing::figure_or_failed {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    set value [dict get $figures $name]
    if {$value ne "failed" && ![string is double -strict $value]} {
        error "figure $name = $value is not a number"
    }
    return $value
}

proc sizing::figure {figures name} {
    set value [figure_or_failed $figures $name]
    if {$value eq "failed"} {
        error "figure $name failed"
    }
    return $value
}

proc sizing::delay_text {figures name} {
    set value [figure_or_failed $figures $name]
    return [expr {$value eq "failed" ? "failed" : [format %.0f $value]}]
}

# Greater of the two differences between the rising and the falling
# clock edge for the same Q edge at 10 fF, in ps.
proc sizing::mismatch {figures} {
    set values {}
    foreach case {rise1 fall1 rise0 fall0} {
        lappend values [figure_or_failed $figures tcq_${case}_10_ps]
    }
    if {"failed" in $values} {
        return failed
    }
    lassign $values rise1 fall1 rise0 fall0
    return [format %.0f [expr {max(abs($rise1 - $fall1), abs($rise0 - $fall0))}]]
}

# ----------------------------------------------------------------------
# Judgements
# ----------------------------------------------------------------------

# 1 when a node voltage is within rail_fraction of VDD from the rail of
# the bit, the same test as the decks' pass marks
proc sizing::on_rail {value vdd bit} {
    variable rail_fraction
    foreach {what number} [list value $value vdd $vdd] {
        if {![string is double -strict $number]} {
            error "$what $number is not a number"
        }
    }
    switch -- $bit {
        1       {return [expr {$value > (1.0 - $rail_fraction) * $vdd}]}
        0       {return [expr {$value < $rail_fraction * $vdd}]}
        default {error "bit $bit is not 0 or 1"}
    }
}

# Judges each instance of the capture deck from the printed Q values,
# and stops when the deck's own captured disagrees.
proc sizing::judge_capture {figures vdd} {
    variable cases
    set result {}
    foreach instance {10 max} {
        set passed 1
        foreach {case bit} $cases {
            set passed [expr {$passed && [on_rail [figure $figures q_${case}_$instance] $vdd $bit]}]
        }
        dict set result $instance $passed
    }
    set both [expr {[dict get $result 10] && [dict get $result max]}]
    set printed [figure $figures captured]
    if {$printed != $both} {
        error "the deck prints captured = $printed, the Q values give $both"
    }
    return $result
}

proc sizing::judge_retention {figures vdd} {
    variable holds
    set passed 1
    foreach {hold bit} $holds {
        set passed [expr {$passed && [on_rail [figure $figures q_$hold] $vdd $bit]}]
    }
    set printed [figure $figures retained]
    if {$printed != $passed} {
        error "the deck prints retained = $printed, the Q values give $passed"
    }
    return $passed
}

# Greatest load below which every load captured, from a list of
# {load captured} in any order, with the passing loads above the first
# failing one.  The greatest is "none" when the least load fails.
proc sizing::largest_load {results} {
    if {![llength $results]} {
        error "no load results"
    }
    set loads {}
    foreach pair $results {
        if {[llength $pair] != 2} {
            error "load result $pair is not a load and a pass mark"
        }
        lassign $pair load passed
        if {![string is double -strict $load]} {
            error "load $load is not a number"
        }
        if {$passed ni {0 1}} {
            error "pass mark $passed of load $load is not 0 or 1"
        }
        if {$load in $loads} {
            error "load $load given twice"
        }
        lappend loads $load
    }

    set largest none
    set stray {}
    set failed 0
    foreach pair [lsort -real -index 0 $results] {
        lassign $pair load passed
        if {!$passed} {
            set failed 1
        } elseif {$failed} {
            lappend stray $load
        } else {
            set largest $load
        }
    }
    return [list $largest $stray]
}

proc sizing::max_capacitance {largest} {
    variable load_margin
    variable load_grain
    if {![string is double -strict $largest] || $largest <= 0} {
        error "no load captured at the slow corner, so there is no max_capacitance"
    }
    set value [expr {int(floor($largest * (1.0 - $load_margin) / $load_grain + 1e-9)) * $load_grain}]
    if {$value <= 0} {
        error "the slow corner's largest load $largest fF leaves no max_capacitance"
    }
    return $value
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# The schematic, read once so that every run of a study starts from
# the same text.
proc sizing::schematic {} {
    variable root
    variable cell
    variable schematic_text
    if {![info exists schematic_text]} {
        set schematic_text [read_text [file join $root spice $cell.spice] "schematic"]
    }
    return $schematic_text
}

proc sizing::check_schematic {} {
    variable root
    variable cell
    if {[read_text [file join $root spice $cell.spice] "schematic"] ne [schematic]} {
        error "spice/$cell.spice changed during the sweeps"
    }
}

# Netlist that signoff extract wrote from the committed layout.  It
# must have been made from the layout that mag/ holds now.
proc sizing::extracted {} {
    variable root
    variable cell
    variable extracted_text
    if {![info exists extracted_text]} {
        set source [file join $root build views $cell.mag]
        set layout [file join $root mag $cell.mag]
        if {![file isfile $source]
            || [read_text $source "layout"] ne [read_text $layout "layout"]} {
            error "build/extracted/$cell.spice is missing or was not made from mag/$cell.mag; run 'tclsh kadet.tcl views $cell' first"
        }
        set extracted_text [read_text [file join $root build extracted $cell.spice] "extracted netlist"]
    }
    return $extracted_text
}

# Plans one ngspice run and returns its name.  Runs with the same deck
# and netlist are planned once.
proc sizing::plan {bench corner {changes {}} {params {}}} {
    return [plan_on [resize [schematic] $changes] $bench $corner $params]
}

proc sizing::plan_on {netlist bench corner {params {}}} {
    variable runs
    variable by_text
    variable count
    set deck [deck_text $bench $corner $params]
    set key [list $deck $netlist]
    if {[dict exists $by_text $key]} {
        return [dict get $by_text $key]
    }
    set name [format "%03d_%s_%s" [incr count] $bench $corner]
    dict set runs $name [dict create deck $deck netlist $netlist corner $corner figures {}]
    dict set by_text $key $name
    return $name
}

proc sizing::folder {name} {
    variable run_tree
    return [file join $run_tree $name]
}

# Runs every planned run that has no figures yet, jobs at a time.
proc sizing::execute {jobs} {
    variable runs
    variable queue {}
    variable active 0
    variable failure ""
    variable finished 0
    variable parallel $jobs
    dict for {name run} $runs {
        if {![dict size [dict get $run figures]]} {
            lappend queue $name
        }
    }
    if {![llength $queue]} {
        return
    }
    launch
    if {!$finished} {
        vwait ::sizing::finished
    }
    if {$failure ne ""} {
        error $failure
    }
}

proc sizing::launch {} {
    variable queue
    variable active
    variable failure
    variable parallel
    variable finished
    while {$failure eq "" && $active < $parallel && [llength $queue]} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {start $name} message]} {
            set failure "run $name: $message"
        }
    }
    if {$active == 0 && ($failure ne "" || ![llength $queue])} {
        set finished 1
    }
}

proc sizing::start {name} {
    variable runs
    variable cell
    variable active
    variable output
    variable timers
    variable run_seconds
    set folder [folder $name]
    file delete -force $folder
    write_text [file join $folder deck.sp] [dict get $runs $name deck]
    write_text [file join $folder $cell.spice] [dict get $runs $name netlist]
    write_text [file join $folder .spiceinit] [spiceinit]

    # ngspice reads .spiceinit from its working folder
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        error "ngspice did not start: $channel"
    }
    fconfigure $channel -blocking 0
    set output($name) ""
    set timers($name) [after [expr {$run_seconds * 1000}] [list sizing::time_out $name $channel]]
    fileevent $channel readable [list sizing::collect $name $channel]
    incr active
}

proc sizing::time_out {name channel} {
    variable stopped
    set stopped($name) 1
    catch {exec kill [pid $channel]}
}

proc sizing::collect {name channel} {
    variable runs
    variable active
    variable failure
    variable output
    variable timers
    variable stopped
    variable run_seconds
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    after cancel $timers($name)
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set log [file join [folder $name] output.log]
    write_text $log $output($name)
    if {[info exists stopped($name)]} {
        set status 1
        set figures "stopped after $run_seconds s"
    } else {
        set status [catch {parse_output $output($name) $status} figures]
    }
    if {$status} {
        if {$failure eq ""} {
            set failure "run $name: $figures (see $log)"
        }
    } else {
        dict set runs $name figures $figures
    }
    unset output($name)
    incr active -1
    launch
}

proc sizing::figures_of {name} {
    variable runs
    return [dict get $runs $name figures]
}

proc sizing::vdd_of {corner} {
    variable corners
    return [dict get $corners $corner vdd]
}

# Pass marks of a capture run, with its name in any error.
proc sizing::capture_of {name} {
    variable runs
    set corner [dict get $runs $name corner]
    if {[catch {judge_capture [figures_of $name] [vdd_of $corner]} result]} {
        error "run $name: $result"
    }
    return $result
}

proc sizing::pulse_of {name edge} {
    if {[catch {format %.0f [figure [figures_of $name] pulse_${edge}_ps]} result]} {
        error "run $name: $result"
    }
    return $result
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

# Plain-text table, every column as wide as its widest cell.
proc sizing::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat - $width]
    }
    set lines {}
    foreach row [concat [list $header $rule] $rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

proc sizing::yes_no {passed} {
    return [expr {$passed ? "yes" : "no"}]
}

proc sizing::load_text {largest} {
    variable load_first
    variable load_step
    variable load_count
    set ceiling [expr {$load_first + ($load_count - 1) * $load_step}]
    if {$largest eq "none"} {
        return "none"
    }
    if {$largest == $ceiling} {
        return "$largest or more"
    }
    return $largest
}

# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------

proc sizing::load_range {} {
    variable load_first
    variable load_step
    variable load_count
    return "$load_first to [expr {$load_first + ($load_count - 1) * $load_step}] fF in $load_step fF steps"
}

proc sizing::loads {} {
    variable load_first
    variable load_step
    variable load_count
    set loads {}
    for {set step 0} {$step < $load_count} {incr step} {
        lappend loads [expr {$load_first + $step * $load_step}]
    }
    return $loads
}

# Plans a load search on a netlist, returned as a list of load and run
# name.  Both instances get 50 ps clock edges, so that the search does
# not depend on the deck's max_transition, which is set from it.
proc sizing::plan_loads {corner netlist} {
    variable capture
    set planned {}
    foreach load [loads] {
        lappend planned $load [plan_on $netlist $capture $corner \
                                   [list max_capacitance ${load}f max_transition 50p]]
    }
    return $planned
}

# Result of a load search: captured at 10 fF in every run, the largest
# load and the stray passing loads.
proc sizing::search_result {planned} {
    set light 1
    set results {}
    foreach {load name} $planned {
        set capture [capture_of $name]
        set light [expr {$light && [dict get $capture 10]}]
        lappend results [list $load [dict get $capture max]]
    }
    return [list $light {*}[largest_load $results]]
}

# Channel length of the long delay-chain stage.  The stage is named,
# not searched for, so a schematic that moves the long channel to
# another stage stops the sweep.
proc sizing::long_length {netlist} {
    variable long_stage
    set lengths {}
    foreach device $long_stage {
        lappend lengths [device_size $netlist $device l]
    }
    if {[llength [lsort -unique -real $lengths]] != 1 || [lindex $lengths 0] <= 0.13} {
        error "[join $long_stage { and }] have L = [join $lengths { and }] um, not one long channel"
    }
    return [lindex $lengths 0]
}

# Changes that set the long stage's channel length.
proc sizing::long_changes {length} {
    variable long_stage
    set changes {}
    foreach device $long_stage {
        lappend changes $device l $length
    }
    return $changes
}

# Plans and runs every sweep, the cell's own ones first, and returns
# the run names in a dict keyed by sweep, setting and corner.
proc sizing::study {jobs} {
    variable cell
    variable corners
    variable slews
    variable capture
    variable retain
    set planned {}

    dict set planned long_length [long_length [schematic]]
    dict set planned schematic [sha2::sha256 -hex [schematic]]
    dict set planned extracted [sha2::sha256 -hex [extracted]]

    set planned [plan_$cell $planned]

    # schematic and extracted netlist unchanged, load search and retention
    foreach corner [dict keys $corners] {
        dict set planned loads $corner [plan_loads $corner [schematic]]
        dict set planned retain $corner [plan $retain $corner]
        dict set planned extracted_loads $corner [plan_loads $corner [extracted]]
        dict set planned extracted_retain $corner [plan_on [extracted] $retain $corner]
    }
    execute $jobs

    check_schematic

    # clock slew at max_capacitance, and the capture deck unchanged, on
    # the extracted netlist
    set largest [lindex [search_result [dict get $planned extracted_loads slow]] 1]
    set load [max_capacitance $largest]
    dict set planned max_capacitance $load
    foreach slew $slews {
        foreach corner [dict keys $corners] {
            dict set planned slew $slew $corner [plan_on [extracted] $capture $corner \
                [list max_capacitance ${load}f slew ${slew}p max_transition ${slew}p]]
        }
    }
    foreach corner [dict keys $corners] {
        dict set planned deck $corner [plan_on [extracted] $capture $corner]
    }
    execute $jobs
    check_schematic
    return $planned
}

# Table rows of load searches keyed by corner.
proc sizing::search_rows {searches} {
    set rows {}
    dict for {corner loads} $searches {
        lassign [search_result $loads] captured largest stray
        lappend rows [list $corner [yes_no $captured] [load_text $largest] [stray_text $stray]]
    }
    return $rows
}

proc sizing::stray_text {stray} {
    return [expr {[llength $stray] ? [join $stray ,] : "-"}]
}

# The report's tables, and a list of the capture deck's problems.
proc sizing::report {planned command} {
    variable root
    variable cell
    variable corners
    variable slews
    variable load_margin
    variable runs
    variable capture
    set text {}
    lappend text "Generated by benches/sizing/sizing.tcl with: $command"
    lappend text ""
    lappend text "$cell sizing study, corners typ (tt, 1.20 V, 25 C), slow (ss,"
    lappend text "1.08 V, 125 C) and fast (ff, 1.32 V, -40 C).  Tables (a) to (d) and the"
    lappend text "schematic rows of (g) run on the schematic, the others on the netlist"
    lappend text "that signoff extract wrote from the committed layout.  Capture means that"
    lappend text "Q ends every half period of the capture deck within 10% of the written"
    lappend text "value's rail.  Loads are in fF, pulse widths and clock-to-Q in ps."
    lappend text "Schematic spice/$cell.spice, SHA-256 [string range [dict get $planned schematic] 0 15]."
    lappend text "Extracted netlist build/extracted/$cell.spice, SHA-256 [string range [dict get $planned extracted] 0 15]."

    lappend text {*}[tables_$cell $planned]

    # load searches, schematic and extracted netlist unchanged
    set header {corner "captured 10 fF" "largest load" "passing above a failure"}
    lappend text "" "(d) largest load that captures with 50 ps clock edges, schematic unchanged," "[load_range]" ""
    lappend text [table $header [search_rows [dict get $planned loads]]]
    set rows [search_rows [dict get $planned extracted_loads]]
    set slow_largest [lindex [search_result [dict get $planned extracted_loads slow]] 1]
    set load [dict get $planned max_capacitance]
    lappend text "" "(e) largest load that captures with 50 ps clock edges, extracted netlist" "build/extracted/$cell.spice, [load_range]" ""
    lappend text [table $header $rows]
    lappend text "" "max_capacitance = [load_text $slow_largest] fF at slow on the extracted netlist less [expr {round($load_margin * 100)}]%, rounded down to 5 fF: $load fF"

    # clock slew
    set rows {}
    set results {}
    dict for {slew by_corner} [dict get $planned slew] {
        set every 1
        dict for {corner name} $by_corner {
            set marks [capture_of $name]
            lappend rows [list $slew $corner [pulse_of $name rise] [pulse_of $name fall] \
                              [yes_no [dict get $marks 10]] [yes_no [dict get $marks max]]]
            set every [expr {$every && [dict get $marks 10] && [dict get $marks max]}]
        }
        lappend results [list $slew $every]
    }
    lassign [largest_load $results] largest_slew stray
    lappend text "" "(f) clock slew (0% to 100%) at max_capacitance = $load fF, extracted netlist" ""
    lappend text [table {"slew (ps)" corner "pulse after rise" "pulse after fall" "captured 10 fF" "captured max"} $rows]
    lappend text "" "largest slew that captures at every corner, with every smaller one: $largest_slew ps (of [join $slews {, }] ps)"

    # retention
    set rows {}
    foreach {key netlist} {retain schematic extracted_retain extracted} {
        dict for {corner name} [dict get $planned $key] {
            set figures [figures_of $name]
            if {[catch {judge_retention $figures [vdd_of $corner]} retained]} {
                error "run $name: $retained"
            }
            set row [list $netlist $corner]
            foreach hold {high1 low0 high0 low1} {
                set value [figure $figures q_$hold]
                lappend row [format %.3f [expr {abs($value) < 0.0005 ? 0.0 : $value}]]
            }
            lappend rows [concat $row [yes_no $retained]]
        }
    }
    lappend text "" "(g) retention, Q in V 1 ns before the end of each 1 us hold" ""
    lappend text [table {netlist corner "1, CK high" "0, CK low" "0, CK high" "1, CK low" retained} $rows]

    # capture deck unchanged
    set deck [read_text [file join $root benches $capture.sp] "bench deck"]
    set deck_load [deck_value $deck max_capacitance fF]
    set problems {}
    if {$deck_load != $load} {
        lappend problems "the capture deck holds max_capacitance = $deck_load fF, the study gives $load fF"
    }
    set rows {}
    set delays {}
    dict for {corner name} [dict get $planned deck] {
        set marks [capture_of $name]
        lappend rows [list $corner [yes_no [dict get $marks 10]] [yes_no [dict get $marks max]] \
                          [pulse_of $name rise] [pulse_of $name fall]]
        if {!([dict get $marks 10] && [dict get $marks max])} {
            lappend problems "the capture deck does not capture at $corner"
        }
        set figures [figures_of $name]
        foreach instance {10 max} {
            set row [list $corner [expr {$instance eq "max" ? $deck_load : 10}]]
            foreach case {fall1 rise0 rise1 fall0} {
                lappend row [delay_text $figures tcq_${case}_${instance}_ps]
            }
            lappend delays $row
        }
    }
    lappend text "" "(h) capture deck unchanged, max_capacitance = $deck_load fF, extracted netlist" ""
    lappend text [table {corner "captured 10 fF" "captured max" "pulse after rise" "pulse after fall"} $rows]
    lappend text "" "clock-to-Q in the capture deck, by the clock edge and the value written," \
        "from the 50% point of CK, whose edges take 50 ps at 10 fF and max_transition" \
        "at max_capacitance" ""
    lappend text [table {corner load "1 on fall" "0 on rise" "1 on rise" "0 on fall"} $delays]

    lappend text "" "[dict size $runs] ngspice runs, one thread each."
    return [list [join $text \n]\n $problems]
}

# ----------------------------------------------------------------------
# detff_pe_x1
# ----------------------------------------------------------------------

proc sizing::plan_detff_pe_x1 {planned} {
    variable corners
    variable sweeps
    variable capture
    set light [list max_capacitance 10f]

    # long stage channel length
    foreach length [dict get $sweeps length] {
        foreach corner [dict keys $corners] {
            dict set planned length $length $corner [plan $capture $corner [long_changes $length] $light]
        }
    }

    # M17, M18 and M19 finger widths
    foreach base [dict get $sweeps base] {
        lassign $base nmos pmos
        foreach corner [dict keys $corners] {
            dict set planned base $base $corner [plan_loads $corner \
                [resize [schematic] [list XM17 w $nmos XM18 w $pmos XM19 w $pmos]]]
        }
    }

    # M20 width
    foreach width [dict get $sweeps m20] {
        foreach corner [dict keys $corners] {
            dict set planned m20 $width $corner [plan $capture $corner [list XM20 w $width] $light]
        }
    }
    return $planned
}

proc sizing::tables_detff_pe_x1 {planned} {
    variable long_stage
    set stage [string range [lindex $long_stage 0] 1 end-1]
    set long_length [dict get $planned long_length]
    set text {}

    # long stage channel length
    set rows {}
    dict for {length by_corner} [dict get $planned length] {
        dict for {corner name} $by_corner {
            lappend rows [list $length $corner [pulse_of $name rise] [pulse_of $name fall] \
                              [yes_no [dict get [capture_of $name] 10]]]
        }
    }
    lappend text "" "(a) channel length of $stage, the long delay-chain stage ([join $long_stage { and }]), at 10 fF" ""
    lappend text [table {"L (um)" corner "pulse after rise" "pulse after fall" "captured 10 fF"} $rows]

    # M17, M18 and M19 finger widths
    set rows {}
    dict for {base by_corner} [dict get $planned base] {
        dict for {corner loads} $by_corner {
            lassign [search_result $loads] captured largest stray
            lappend rows [list {*}$base $corner [yes_no $captured] [load_text $largest] [stray_text $stray]]
        }
    }
    lappend text "" "(b) M17 finger width (base), M18 and M19 finger width (1.4 x base), m=2, $stage L $long_length um" ""
    lappend text [table {"M17 w (um)" "M18, M19 w (um)" corner "captured 10 fF" "largest load" "passing above a failure"} $rows]

    # M20 width
    set rows {}
    dict for {width by_corner} [dict get $planned m20] {
        dict for {corner name} $by_corner {
            lappend rows [list $width $corner [yes_no [dict get [capture_of $name] 10]]]
        }
    }
    lappend text "" "(c) M20 width, m=1, at 10 fF" ""
    lappend text [table {"M20 w (um)" corner "captured 10 fF"} $rows]
    return $text
}

# ----------------------------------------------------------------------
# detff_jk_x1
# ----------------------------------------------------------------------

# The length sweep keeps the deck's own max_capacitance and
# max_transition, because a short long stage can fail on a slow clock
# edge at the fast corner, which a 10 fF run with 50 ps edges never
# tries.
proc sizing::plan_detff_jk_x1 {planned} {
    variable corners
    variable sweeps
    variable capture
    set light [list max_capacitance 10f]

    # long stage channel length
    set edges [list max_transition [length_slew]p]
    foreach length [dict get $sweeps length] {
        foreach corner [dict keys $corners] {
            dict set planned length $length $corner [plan $capture $corner [long_changes $length] $edges]
        }
    }

    # M12 finger width against I12 width
    foreach finger [dict get $sweeps m12] {
        foreach width [dict get $sweeps i12] {
            set changes [list XM12 w $finger XI12N w $width XI12P w $width]
            foreach corner [dict keys $corners] {
                dict set planned write [list $finger $width] $corner [plan $capture $corner $changes $light]
            }
        }
    }

    # M8 and M10 widths, on both netlists
    foreach {key netlist} [list schematic [schematic] extracted [extracted]] {
        set m8 [device_by_nets $netlist sg13_lv_pmos CK {p n4}]
        set m10 [device_by_nets $netlist sg13_lv_pmos n1 {p n3}]
        foreach m8_width [dict get $sweeps m8] {
            foreach m10_width [dict get $sweeps m10] {
                set changed [resize $netlist [list $m8 w $m8_width $m10 w $m10_width]]
                foreach corner {typ slow} {
                    dict set planned balance $key [list $m8_width $m10_width] $corner \
                        [plan_on $changed $capture $corner $light]
                }
            }
        }
    }
    return $planned
}

# Clock edge of the length sweep's max_capacitance instance, in ps.
proc sizing::length_slew {} {
    variable cells
    variable cell
    if {![dict exists $cells $cell length_slew]} {
        error "$cell has no length_slew"
    }
    return [dict get $cells $cell length_slew]
}

# Instance name of the one device of a model with the given gate and
# the given pair of drain and source nets, in either order, so that a
# device is found in the extracted netlist, whose names are X0, X1 and
# so on, as well as in the schematic.
proc sizing::device_by_nets {netlist model gate pair} {
    set found {}
    foreach line [split $netlist \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] < 6} {
            continue
        }
        lassign $fields name drain node source bulk type
        if {![string match -nocase x* $name] || $type ne $model || $node ne $gate} {
            continue
        }
        if {[lsort [list $drain $source]] eq [lsort $pair]} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] $model devices with gate $gate between [join $pair { and }], one expected"
    }
    return [lindex $found 0]
}

# Clock-to-Q texts of the 10 fF instance, CK rise to Q rise, CK fall to
# Q rise, CK rise to Q fall and CK fall to Q fall, then their mismatch.
proc sizing::balance_of {name} {
    set figures [figures_of $name]
    if {[catch {
        set row {}
        foreach case {rise1 fall1 rise0 fall0} {
            lappend row [delay_text $figures tcq_${case}_10_ps]
        }
        lappend row [mismatch $figures]
    } result]} {
        error "run $name: $result"
    }
    return $row
}

proc sizing::tables_detff_jk_x1 {planned} {
    variable root
    variable capture
    variable long_stage
    set stage [string range [lindex $long_stage 0] 1 end-1]
    set long_length [dict get $planned long_length]
    set deck [read_text [file join $root benches $capture.sp] "bench deck"]
    set deck_load [deck_value $deck max_capacitance fF]
    set deck_slew [deck_value $deck max_transition ps]
    set m11 [device_size [schematic] XM11 w]
    set text {}

    # long stage channel length
    set rows {}
    dict for {length by_corner} [dict get $planned length] {
        dict for {corner name} $by_corner {
            set marks [capture_of $name]
            lappend rows [list $length $corner [pulse_of $name rise] [pulse_of $name fall] \
                              [yes_no [dict get $marks 10]] [yes_no [dict get $marks max]]]
        }
    }
    lappend text "" "(a) channel length of $stage, the long delay-chain stage ([join $long_stage { and }]), at 10 fF" \
        "with 50 ps clock edges and at max_capacitance = $deck_load fF with [length_slew] ps clock edges" ""
    lappend text [table {"L (um)" corner "pulse after rise" "pulse after fall" "captured 10 fF" "captured max"} $rows]

    # M12 finger width against I12 width
    set rows {}
    dict for {widths by_corner} [dict get $planned write] {
        dict for {corner name} $by_corner {
            if {[catch {delay_text [figures_of $name] tcq_fall1_10_ps} delay]} {
                error "run $name: $delay"
            }
            set marks [capture_of $name]
            lappend rows [list {*}$widths $corner [yes_no [dict get $marks 10]] \
                              [yes_no [dict get $marks max]] $delay]
        }
    }
    lappend text "" "(b) write margin, M12 finger width, m=2, against I12 width (XI12N and XI12P), M11 w $m11 um," \
        "$stage L $long_length um, both instances at 10 fF, the second with $deck_slew ps clock edges" ""
    lappend text [table [list "M12 w (um)" "I12 w (um)" corner "captured 50 ps" "captured $deck_slew ps" \
                             "CK fall to Q rise"] $rows]

    # M8 and M10 widths
    set rows {}
    dict for {netlist by_widths} [dict get $planned balance] {
        dict for {widths by_corner} $by_widths {
            dict for {corner name} $by_corner {
                lappend rows [list $netlist {*}$widths $corner {*}[balance_of $name]]
            }
        }
    }
    lappend text "" "(c) edge balance, XOR PMOS widths M8 and M10, m=1, at 10 fF, clock-to-Q from the CK edge to" \
        "the Q edge.  The mismatch is the greater difference between CK rise and CK fall for one Q edge," \
        "taken before rounding.  On the extracted netlist only w changes, not the diffusion areas." ""
    lappend text [table {netlist "M8 w (um)" "M10 w (um)" corner "rise to rise" "fall to rise" "rise to fall" "fall to fall" mismatch} $rows]
    return $text
}

proc sizing::main {arguments} {
    variable root
    variable run_tree
    variable runs
    set jobs 6
    set cell detff_pe_x1
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value" {} USAGE
    }
    foreach {option value} $arguments {
        switch -- $option {
            --jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "--jobs $value is not a positive whole number" {} USAGE
                }
                set jobs $value
            }
            --out {
                set out $value
            }
            --cell {
                set cell $value
            }
            default {
                error "unknown option $option, expected --jobs N, --out FILE or --cell NAME" {} USAGE
            }
        }
    }
    use_cell $cell
    if {![info exists out]} {
        set out [file join doc cells ${cell}_sizing.txt]
    }

    # tools and kit
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    foreach path [list [file join [model_library] models cornerMOSlv.lib] \
                       [file join [model_library] osdi psp103.osdi]] {
        if {![file isfile $path]} {
            error "kit file $path does not exist"
        }
    }

    set started [clock seconds]
    file delete -force $run_tree
    set planned [study $jobs]
    lassign [report $planned [join [concat tclsh benches/sizing/sizing.tcl $arguments]]] text problems
    write_text [file join $root $out] $text
    puts "sizing: [dict size $runs] runs in [expr {[clock seconds] - $started}] s, tables in $out"
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    return 0
}

# default cell
sizing::use_cell detff_pe_x1

if {[info exists argv0] && [file normalize $argv0] eq $sizing::script} {
    if {[catch {sizing::main $argv} message options]} {
        puts stderr "sizing: $message"
        exit [expr {[dict get $options -errorcode] eq "USAGE" ? 2 : 1}]
    }
    exit 0
}
