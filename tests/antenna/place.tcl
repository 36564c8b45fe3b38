#-----------------------------------------------------------------------
# place.tcl   antenna trial netlist, floorplan and fixed placement
#-----------------------------------------------------------------------

source config.tcl
source [file join [file dirname [file normalize [info script]]] .. site.tcl]

set_thread_count 1

# spans: name, driver master and pin, driver site and row, sink site and row
# The global router takes each long span up Metal2 from the sink and across
# on Metal3, so the sink's Metal2 run meets no diffusion below Metal3. The
# far run, about 575 um, breaks the Metal2 ratio of 200; the mid run, about
# 250 um, stays under it.
set spans {
    {far   buf_x4 X  1200 116    10   2}
    {mid   inv_x2 Y  1200  50    40   2}
    {near  buf_x4 X   600 116   620 116}
}
set sink_master inv_x2

# netlist
set ports {}
foreach span $spans {
    set name [lindex $span 0]
    lappend ports ${name}_in ${name}_out
}
set out [open trial.v w]
puts $out "module antenna_trial ([join $ports {, }]);"
foreach span $spans {
    lassign $span name master output
    puts $out "  input ${name}_in;"
    puts $out "  output ${name}_out;"
    puts $out "  wire $name;"
    puts $out "  $master ${name}_driver (.A(${name}_in), .$output\($name\));"
    puts $out "  $sink_master ${name}_sink (.A($name), .Y(${name}_out));"
}
puts $out "endmodule"
close $out

# libraries and netlist
read_lef $tech_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_verilog trial.v
link_design antenna_trial

# floorplan
lassign [site_size $site] site_width row_height
set margin_x [expr {$margin_sites * $site_width}]
set margin_y [expr {$margin_rows * $row_height}]
set core_x [expr {$margin_x + $core_sites * $site_width}]
set core_y [expr {$margin_y + $core_rows * $row_height}]
initialize_floorplan -site $site \
    -die_area [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]] \
    -core_area [list $margin_x $margin_y $core_x $core_y]
make_tracks

# power nets, no grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# fixed placement
proc place_at {name column row} {
    set x [expr {$::margin_x + $column * $::site_width}]
    set y [expr {$::margin_y + $row * $::row_height}]
    place_inst -name $name -location [list $x $y] -status FIRM
}

foreach span $spans {
    lassign $span name master output driver_site driver_row sink_site sink_row
    place_at ${name}_driver $driver_site $driver_row
    place_at ${name}_sink $sink_site $sink_row
}
place_pins -hor_layers Metal3 -ver_layers Metal2
check_placement

write_db placed.odb
