#-----------------------------------------------------------------------
# buf_x4.tcl   buffer, cell description
#-----------------------------------------------------------------------

title       "buffer"
banner      "buffer, x4 output stage"
sentence    "buf_x4 drives X to the level of A through an x4 output stage."
footprint   buf

kind        combinational
ports       {A X VDD VSS}
inputs      {A}
outputs     {X}
function    {X "A"}
arcs        {{A X positive_unate}}
drive       4
