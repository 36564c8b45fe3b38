#-----------------------------------------------------------------------
# summary.tcl   figures table for the pin-access trial
#-----------------------------------------------------------------------

set sides {kadet kit}

proc fail {message} {
    puts stderr "summary: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Figure written by place.tcl or route.tcl, as a whole number.
proc figure {path name} {
    set figures [read_text $path]
    if {[catch {dict get $figures $name} value] || ![string is double -strict $value]} {
        fail "no figure $name in $path"
    }
    return $value
}

proc router_counter {log name path} {
    if {![regexp -line "^#$name\\s*=\\s*(\\d+)" $log -> value]} {
        fail "no #$name line in $path"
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
    set figures {}
    foreach name {instances signal_pins pins_without_preference classes class_pins access_points cell_area core_area} {
        dict set figures $name [figure $folder/place.figures $name]
    }
    set log [read_text $folder/place.log]
    foreach {name counter} {generated stdCellGenAp valid_via stdCellValidViaAp
            valid_planar stdCellValidPlanarAp no_access stdCellPinNoAp router_pins stdCellPinCnt} {
        dict set figures $name [router_counter $log $counter $folder/place.log]
    }
    dict set figures first [figure $folder/first.figures violations]
    dict set figures first_types [violation_types [read_text $folder/first.drc]]
    dict set figures final [figure $folder/full.figures violations]
    set per_iteration [regexp -all -inline {Number of violations = (\d+)} \
        [read_text $folder/full.log]]
    set counts {}
    foreach {-> count} $per_iteration {
        lappend counts $count
    }
    if {![llength $counts]} {
        fail "no iteration in $folder/full.log"
    }
    if {[dict get $figures first] != [lindex $counts 0]} {
        fail "$folder: the first-iteration run and the full run disagree on iteration 0"
    }
    if {[dict get $figures signal_pins] != [dict get $figures router_pins]} {
        fail "$folder: the router counted [dict get $figures router_pins] signal pins"
    }
    dict set figures per_iteration $counts
    return $figures
}

if {$argc != 1} {
    puts stderr "usage: summary.tcl BUILD"
    exit 2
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
