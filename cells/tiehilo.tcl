#-----------------------------------------------------------------------
# tiehilo.tcl   tie cell, cell description
#-----------------------------------------------------------------------

title       "tie cell"
banner      "tie-high and tie-low outputs"
sentence    "tiehilo holds HI at VDD and LO at VSS, so that a constant input is tied to a cell output rather than to a rail."
footprint   tiehilo

kind        tie
ports       {HI LO VDD VSS}
inputs      {}
outputs     {HI LO}
function    {HI "1" LO "0"}
