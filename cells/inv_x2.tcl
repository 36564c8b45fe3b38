#-----------------------------------------------------------------------
# inv_x2.tcl   inverter, cell description
#-----------------------------------------------------------------------

title       "inverter"
banner      "inverter, two fingers"
sentence    "inv_x2 drives Y to the complement of A through a two-finger output stage."
footprint   inv

kind        combinational
ports       {A Y VDD VSS}
inputs      {A}
outputs     {Y}
function    {Y "!A"}
arcs        {{A Y negative_unate}}
drive       2
