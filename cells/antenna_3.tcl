#-----------------------------------------------------------------------
# antenna_3.tcl   antenna diodes to both rails, cell description
#-----------------------------------------------------------------------

title       "antenna diodes to both rails"
kind        antenna
ports       {A VDD VSS}
