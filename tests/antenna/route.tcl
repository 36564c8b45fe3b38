#-----------------------------------------------------------------------
# route.tcl   antenna check, repair and detailed route
#-----------------------------------------------------------------------

source config.tcl

set_thread_count 1

set mode $::env(REPAIR_MODE)
set repairs [dict create \
    bare     {} \
    named    [list repair_antennas $diode_cell -diode_only] \
    found    [list repair_antennas -diode_only] \
    default  [list repair_antennas $diode_cell]]
if {![dict exists $repairs $mode]} {
    error "unknown repair mode $mode"
}
set repair [dict get $repairs $mode]

set figures [open $mode.figures w]

proc figure {name args} {
    puts $::figures [join [concat $name $args] " "]
}

# The report file holds the violating nets only; -verbose would list
# every net that was checked.
proc antenna_check {stage} {
    set nets [check_antennas -report_file $::mode.$stage.rpt]
    figure $stage $nets
}

proc firm_cells {} {
    set names {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[$inst getPlacementStatus] eq "FIRM"} {
            lappend names [$inst getName]
        }
    }
    return $names
}

read_db placed.odb
set_routing_layers -signal $routing_layers
set firm [firm_cells]
set placed {}
foreach inst [[ord::get_db_block] getInsts] {
    lappend placed [$inst getName]
}

# global route
global_route
antenna_check before

# repair
# A refused repair is a result of the trial, so its message is kept and the
# design goes on to detailed routing as it stands.
if {$repair eq ""} {
    figure command none
} else {
    lappend repair -iterations $repair_iterations
    figure command {*}$repair
    if {[catch {{*}$repair} message]} {
        figure repair_error [string map {"\n" " "} $message]
    }
    antenna_check repaired
}
set still_firm [firm_cells]
set unfixed {}
foreach name $firm {
    if {$name ni $still_firm} {
        lappend unfixed $name
    }
}
figure unfixed {*}$unfixed
check_placement

# inserted diodes
set diodes 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[$inst getName] in $placed} {
        continue
    }
    set master [$inst getMaster]
    incr diodes
    set nets {}
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && [$iterm getSigType] eq "SIGNAL"} {
            lappend nets [$net getName]
        }
    }
    lassign [$inst getLocation] x y
    figure diode [$inst getName] [$master getName] [join $nets ,] \
        [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]
}
figure diodes $diodes

# detailed route
detailed_route -droute_end_iter $route_end_iteration -output_drc $mode.drc -verbose 1
figure route_violations [detailed_route_num_drvs]
antenna_check routed

close $figures
