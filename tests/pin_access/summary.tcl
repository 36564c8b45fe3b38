#-----------------------------------------------------------------------
# summary.tcl   figures table for the pin-access trial
#-----------------------------------------------------------------------

set sides {kadet kit}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc router_counter {log name} {
    if {![regexp -line "^#$name\\s*=\\s*(\\d+)" $log -> value]} {
        return ?
    }
    return $value
}

proc violation_types {report} {
    set types {}
    foreach {-> type layer} [regexp -all -inline \
            {violation type: ([^\n]+)\n[^\n]*\n[^\n]* on Layer (\S+)} $report] {
        dict incr types "$type $layer"
    }
    set parts {}
    dict for {type count} $types {
        lappend parts "$count $type"
    }
    if {$parts eq ""} {
        return none
    }
    return [join $parts {, }]
}

proc side_figures {folder} {
    set figures [read_text $folder/place.figures]
    set log [read_text $folder/place.log]
    dict set figures generated [router_counter $log stdCellGenAp]
    dict set figures valid_via [router_counter $log stdCellValidViaAp]
    dict set figures valid_planar [router_counter $log stdCellValidPlanarAp]
    dict set figures no_access [router_counter $log stdCellPinNoAp]
    dict set figures router_pins [router_counter $log stdCellPinCnt]
    dict set figures first [dict get [read_text $folder/first.figures] violations]
    dict set figures first_types [violation_types [read_text $folder/first.drc]]
    dict set figures final [dict get [read_text $folder/full.figures] violations]
    set per_iteration [regexp -all -inline {Number of violations = (\d+)} \
        [read_text $folder/full.log]]
    set counts {}
    foreach {-> count} $per_iteration {
        lappend counts $count
    }
    dict set figures per_iteration $counts
    dict set figures iterations [llength $counts]
    return $figures
}

set build [lindex $argv 0]
foreach side $sides {
    set figures($side) [side_figures $build/$side]
}

# table rows
set rows {
    {instances                                {dict get $f instances}}
    {"cell area / core area (um2)"            {format "%s / %s" [dict get $f cell_area] [dict get $f core_area]}}
    {utilisation                              {format %.3f [expr {[dict get $f cell_area] / [dict get $f core_area]}]}}
    {"signal pins"                            {dict get $f signal_pins}}
    {"pins without a preferred access point"  {dict get $f pins_without_preference}}
    {"access classes (unique instances)"      {dict get $f classes}}
    {"signal pins in the classes"             {dict get $f class_pins}}
    {"access points in the classes"           {dict get $f access_points}}
    {"access points per class pin"            {format %.2f [expr {double([dict get $f access_points]) / [dict get $f class_pins]}]}}
    {"class pins without access (PinNoAp)"    {dict get $f no_access}}
    {"generated access points (GenAp)"        {dict get $f generated}}
    {"valid via / planar access points"       {format "%s / %s" [dict get $f valid_via] [dict get $f valid_planar]}}
    {"violations after the first iteration"   {dict get $f first}}
    {"violations after each iteration"        {join [dict get $f per_iteration] " "}}
    {"violations after the full run"          {dict get $f final}}
}

set width 40
puts "KADET pin-access trial, OpenROAD [string trim [read_text $build/kadet/openroad.version]]"
puts ""
puts [format "%-${width}s  %-18s  %s" "" kadet kit]
foreach row $rows {
    lassign $row label script
    set line [format "%-${width}s" $label]
    foreach side $sides {
        set f $figures($side)
        append line [format "  %-18s" [eval $script]]
    }
    puts [string trimright $line]
}
puts ""
foreach side $sides {
    puts "first-iteration violations, $side: [dict get $figures($side) first_types]"
}
foreach side $sides {
    set f $figures($side)
    if {[dict get $f first] != [lindex [dict get $f per_iteration] 0]} {
        puts "warning, $side: the first-iteration run and the full run disagree on iteration 0"
    }
    if {[dict get $f signal_pins] != [dict get $f router_pins]} {
        puts "warning, $side: the router counted [dict get $f router_pins] signal pins"
    }
}
