* ----------------------------------------------------------------------
* cell.spice   netlist for the size substitution tests
* ----------------------------------------------------------------------

.subckt cell A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=1
XM2 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u m=2
XM12 Y A VDD VDD sg13_lv_pmos w=0.45u m=1
.ends cell
