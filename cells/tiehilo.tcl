#-----------------------------------------------------------------------
# tiehilo.tcl   tie cell, characterisation description
#-----------------------------------------------------------------------

kind        tie
ports       {HI LO VDD VSS}
inputs      {}
outputs     {HI LO}
function    {HI "1" LO "0"}
