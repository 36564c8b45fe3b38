#-----------------------------------------------------------------------
# route.tcl   trial detailed route to a given iteration
#-----------------------------------------------------------------------

source config.tcl

set_thread_count 1

set name $::env(ROUTE_NAME)
set iterations $::env(ROUTE_ITERATIONS)

read_db global_route.odb
set_routing_layers -signal $routing_layers

detailed_route -droute_end_iter $iterations -output_drc $name.drc -verbose 1

set out [open $name.figures w]
puts $out [list violations [detailed_route_num_drvs]]
close $out
