#-----------------------------------------------------------------------
# fill_2.tcl   two-site row filler, cell description
#-----------------------------------------------------------------------

title       "two-site row filler"
kind        fill
ports       {VDD VSS}
