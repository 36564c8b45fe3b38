#-----------------------------------------------------------------------
# detff_jk_x1.tcl   single-latch DETFF, cell description
#-----------------------------------------------------------------------

title           "single-latch DETFF"
banner          "single-latch DETFF, Q takes D at both CK edges"
sentence        "detff_jk_x1 is a single-latch double-edge-triggered flip-flop (DETFF), and Q takes the value of D at both edges of CK."
footprint       detff_jk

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

# sizing study of 'tclsh kadet.tcl size detff_jk_x1'.  The cell buffers
# Q from the latch and captures well past the kit's 300 fF, so its load
# search goes on to 600 fF.  Its clock slews go on to 3200 ps because it
# captured at 1600 ps.
sizing {
    capture     capture_detff_jk_x1
    retain      retain_detff_jk_x1
    long_stage  {XI9N XI9P}
    loads       {first 20 step 20 count 30}
    slews       {50 100 200 400 800 1600 2400 3200}
    length_slew 800

    sweeps {
        # The length sweep keeps the deck's own max_capacitance and runs
        # with 800 ps clock edges there, because a short long stage can
        # fail on a slow clock edge at the fast corner, which a 10 fF run
        # with 50 ps edges never tries.
        length {
            title {
                "channel length of <stage>, the long delay-chain stage (<long_stage>), at 10 fF"
                "with 50 ps clock edges and at max_capacitance = <deck_load> fF with <length_slew> ps clock edges"
            }
            runs     capture
            netlists schematic
            corners  {typ slow fast}
            params   {max_transition <length_slew>p}
            columns {
                "L (um)"           {set XI9N l XI9P l}
                corner             corner
                "pulse after rise" {pulse rise}
                "pulse after fall" {pulse fall}
                "captured 10 fF"   {captured 10}
                "captured max"     {captured max}
            }
            values   {0.5 0.6 0.8 1.0 1.2}
        }

        # M12 finger width against I12 width
        write {
            title {
                "write margin, M12 finger width, m=2, against I12 width (XI12N and XI12P), M11 w <XM11.w> um,"
                "<stage> L <long_length> um, both instances at 10 fF, the second with <deck_slew> ps clock edges"
            }
            runs     capture
            netlists schematic
            corners  {typ slow fast}
            params   {max_capacitance 10f}
            columns {
                "M12 w (um)"              {set XM12 w}
                "I12 w (um)"              {set XI12N w XI12P w}
                corner                    corner
                "captured 50 ps"          {captured 10}
                "captured <deck_slew> ps" {captured max}
                "CK fall to Q rise"       {delay tcq_fall1_10_ps}
            }
            values {
                {0.40 0.30} {0.40 0.40} {0.40 0.50} {0.40 0.60} {0.40 0.80}
                {0.54 0.30} {0.54 0.40} {0.54 0.50} {0.54 0.60} {0.54 0.80}
                {0.75 0.30} {0.75 0.40} {0.75 0.50} {0.75 0.60} {0.75 0.80}
            }
        }

        # M8 and M10 widths.  The extracted netlist names its devices X0,
        # X1 and so on, so both are found by model, gate and channel nets.
        balance {
            title {
                "edge balance, XOR PMOS widths M8 and M10, m=1, at 10 fF, clock-to-Q from the CK edge to"
                "the Q edge.  The mismatch is the greater difference between CK rise and CK fall for one Q edge,"
                "taken before rounding.  On the extracted netlist only w changes, not the diffusion areas."
            }
            runs     capture
            netlists {schematic extracted}
            corners  {typ slow}
            params   {max_capacitance 10f}
            columns {
                netlist        netlist
                "M8 w (um)"    {set {sg13_lv_pmos CK p n4} w}
                "M10 w (um)"   {set {sg13_lv_pmos n1 p n3} w}
                corner         corner
                "rise to rise" {delay tcq_rise1_10_ps}
                "fall to rise" {delay tcq_fall1_10_ps}
                "rise to fall" {delay tcq_rise0_10_ps}
                "fall to fall" {delay tcq_fall0_10_ps}
                mismatch       mismatch
            }
            values {
                {0.32 0.50} {0.32 0.70} {0.36 0.50} {0.36 0.70}
                {0.50 0.50} {0.50 0.70} {0.70 0.50} {0.70 0.70}
            }
        }
    }
}
