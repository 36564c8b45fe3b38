#-----------------------------------------------------------------------
# place.tcl   trial placement, pin access and global route
#-----------------------------------------------------------------------

source config.tcl
source [file join [file dirname [file normalize [info script]]] .. site.tcl]

set_thread_count 1

# libraries and netlist
read_lef $tech_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_verilog trial.v
link_design pin_access_trial

# floorplan
set block [ord::get_db_block]
lassign [site_size $site] site_width row_height

set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]]
        * [ord::dbu_to_microns [$master getHeight]]}]
}

# Size the core in whole rows and sites from the cell area, rather than with
# -utilization, whose rounding left the two sides several points apart in
# density.
set target_area [expr {$cell_area / $utilisation}]
set rows [expr {max(1, round(sqrt($target_area) / $row_height))}]
set core_height [expr {$rows * $row_height}]
set core_width [expr {ceil($target_area / $core_height / $site_width) * $site_width}]
set margin_x [expr {$margin_sites * $site_width}]
set margin_y [expr {$margin_rows * $row_height}]
initialize_floorplan -site $site \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# Tracks come from the tech LEF pitches. The ORFS platform make_tracks.tcl
# swaps them (Metal2 at 0.42), so it is not sourced.
make_tracks

# power nets, no grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# placement
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $density
detailed_placement
check_placement

# pin access
set_routing_layers -signal $routing_layers
pin_access -verbose 1

set signal_pins 0
set pins_without_preference 0
foreach iterm [$block getITerms] {
    if {[[$iterm getMTerm] getSigType] ne "SIGNAL" || [$iterm getNet] eq "NULL"} {
        continue
    }
    incr signal_pins
    if {[llength [$iterm getPrefAccessPoints]] == 0} {
        incr pins_without_preference
    }
}

# The router studies one instance per class of master, orientation and
# track offset, and the access point table holds only those classes.
set classes {}
foreach inst [$block getInsts] {
    dict set classes [$inst getMaster]:[$inst getPinAccessIdx] [$inst getMaster]
}
set class_pins 0
dict for {key master} $classes {
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL"} {
            incr class_pins
        }
    }
}
set access_points 0
foreach point [$block getAccessPoints] {
    if {[$point getMPin] ne "NULL"} {
        incr access_points
    }
}

lassign [ord::get_core_area] x0 y0 x1 y1
set core_area [expr {($x1 - $x0) * ($y1 - $y0)}]

# global route
global_route
write_db global_route.odb

set out [open place.figures w]
puts $out [list instances [llength [$block getInsts]]]
puts $out [list signal_pins $signal_pins]
puts $out [list pins_without_preference $pins_without_preference]
puts $out [list classes [dict size $classes]]
puts $out [list class_pins $class_pins]
puts $out [list access_points $access_points]
puts $out [list cell_area [format %.2f $cell_area]]
puts $out [list core_area [format %.2f $core_area]]
close $out
