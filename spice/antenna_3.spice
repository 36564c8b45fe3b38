* ----------------------------------------------------------------------
* antenna_3.spice   antenna diodes to both rails
* ----------------------------------------------------------------------

.subckt antenna_3 A VDD VSS
XD0 VSS A dantenna w=0.52u l=1.22u
XD1 A VDD dpantenna w=0.72u l=1.50u
.ends antenna_3
