#-----------------------------------------------------------------------
# buf_x4.tcl   buffer, characterisation description
#-----------------------------------------------------------------------

kind        combinational
ports       {A X VDD VSS}
inputs      {A}
outputs     {X}
function    {X "A"}
arcs        {{A X positive_unate}}
drive       4
