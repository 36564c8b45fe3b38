#-----------------------------------------------------------------------
# detff_jk_x1.tcl   single-latch DETFF, characterisation description
#-----------------------------------------------------------------------

kind            detff
ports           {D CK Q VDD VSS}
inputs          {D CK}
outputs         {Q}
clock           CK
data            D

# latch nodes, each at the level of Q or of its complement, which the
# leakage operating points start from
storage         {a Q b !Q}

# from the sizing study: the slow corner's largest load less 30%, and
# the 20% to 80% slew of the slowest clock ramp that captured there
max_capacitance 0.265
max_transition  0.66

# bisection brackets for the first grid point, ns
setup_bracket   {-0.6 0.8}
hold_bracket    {-0.2 1.6}
