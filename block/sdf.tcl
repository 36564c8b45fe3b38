#-----------------------------------------------------------------------
# sdf.tcl   SDF of the routed block at the typical corner
#-----------------------------------------------------------------------

# Run as 'sta -no_splash -exit block/sdf.tcl'; sta passes no arguments
# to its script, so the files come from the environment.

proc setting {name {default ""}} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

set liberty [setting BLOCK_LIBERTY]
set netlist [setting BLOCK_NETLIST]
set sdc     [setting BLOCK_SDC]
set spef    [setting BLOCK_SPEF]
set sdf     [setting BLOCK_SDF]
set design  [setting BLOCK_DESIGN pipeline]

# design
read_liberty $liberty
read_verilog $netlist
link_design $design
read_sdc $sdc
read_spef $spef

# The typical value goes into every triple: Icarus reads the typical
# field by default, and with (min::max) it keeps the model's specparams
# without a warning.  write_sdf leaves it out of the header's voltage
# and temperature, so those are filled in below.
set digits 3
set written $sdf.sta
write_sdf -divider . -include_typ -digits $digits $written

# edges of the double-edge flip-flops
#
# write_sdf gives each clock-to-Q timing group its own IOPATH but names
# no clock edge, so a DETFF gets two 'IOPATH CK Q' lines and a simulator
# puts the second on both edges.  Those lines are written again here
# from the arcs, each with its edge.
proc sdf_name {name} {
    regsub -all {\\} $name {} name
    regsub -all {[^A-Za-z0-9_]} $name {\\&} name
    return $name
}

proc nanoseconds {seconds} {
    global digits
    return [format %.${digits}f [expr {$seconds * 1e9}]]
}

set replaced [dict create]
foreach cell [get_cells *] {
    set groups [dict create]
    foreach edge [concat {*}[get_timing_edges -of_objects $cell]] {
        set arcs [$edge timing_arcs]
        if {[[lindex $arcs 0] role] ne "Reg Clk to Q"} {
            continue
        }
        set from [[$edge from_pin] port_name]
        set to [[$edge to_pin] port_name]
        set delays [dict create]
        foreach arc $arcs {
            dict set delays [$arc from_edge_name] [$arc to_edge_name] \
                [nanoseconds [lindex [$edge arc_delays $arc] 0]]
        }
        dict lappend groups [list $from $to] $delays
    }
    dict for {pins edges} $groups {
        if {[llength $edges] < 2} {
            continue
        }
        lassign $pins from to
        set lines {}
        foreach delays $edges {
            if {[dict size $delays] != 1} {
                error "[get_full_name $cell]: a $from to $to timing group has both clock edges"
            }
            dict for {clock outputs} $delays {
                set keyword [dict get {rise posedge fall negedge} $clock]
                set triples {}
                foreach output {rise fall} {
                    set value [dict get $outputs $output]
                    lappend triples "($value:$value:$value)"
                }
                lappend lines "    (IOPATH ($keyword $from) $to [join $triples { }])"
            }
        }
        dict set replaced [sdf_name [get_full_name $cell]] [list $from $to] [lsort $lines]
    }
}

set handle [open $written]
set text [read $handle]
close $handle
file delete $written

set output {}
set instance ""
set found 0
foreach line [split [string trimright $text \n] \n] {
    if {[regexp {^(\s*\((?:VOLTAGE|TEMPERATURE) )([^:]+)::([^:]+)\)$} $line -> head low high]} {
        lappend output "$head$low:$low:$high)"
        continue
    }
    if {[regexp {^\s*\(INSTANCE\s*(\S*)\)} $line -> instance]} {
        lappend output $line
        continue
    }
    if {[dict exists $replaced $instance]
        && [regexp {^\s*\(IOPATH (\S+) (\S+) } $line -> from to]
        && [dict exists $replaced $instance [list $from $to]]} {
        set lines [dict get $replaced $instance [list $from $to]]
        if {$lines ne "done"} {
            lappend output {*}$lines
            dict set replaced $instance [list $from $to] done
            incr found
        }
        continue
    }
    lappend output $line
}

dict for {instance pairs} $replaced {
    dict for {pins lines} $pairs {
        if {$lines ne "done"} {
            error "no IOPATH $pins for $instance in the SDF that write_sdf wrote"
        }
    }
}

set handle [open $sdf w]
puts $handle [join $output \n]
close $handle
puts "sdf: $sdf, clock edges named on $found IOPATH pairs"
