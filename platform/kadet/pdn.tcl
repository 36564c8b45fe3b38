# ======================================================================
# pdn.tcl   KADET power grid, Metal1 rails and TopMetal1 straps
# ======================================================================

# supply nets
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# rails and straps
# The rails are the cells' own 0.48 um Metal1 rails on the 5.04 um rows.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {1.64} -pitch {20.16} -offset {5.04}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
