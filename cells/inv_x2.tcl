#-----------------------------------------------------------------------
# inv_x2.tcl   inverter, characterisation description
#-----------------------------------------------------------------------

kind        combinational
ports       {A Y VDD VSS}
inputs      {A}
outputs     {Y}
function    {Y "!A"}
arcs        {{A Y negative_unate}}
drive       2
