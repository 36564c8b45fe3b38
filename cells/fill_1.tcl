#-----------------------------------------------------------------------
# fill_1.tcl   one-site row filler, cell description
#-----------------------------------------------------------------------

title       "one-site row filler"
kind        fill
ports       {VDD VSS}
