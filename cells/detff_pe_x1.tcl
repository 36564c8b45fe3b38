#-----------------------------------------------------------------------
# detff_pe_x1.tcl   pulsed-latch DETFF, cell description
#-----------------------------------------------------------------------

title           "pulsed DETFF"
banner          "pulsed DETFF, Q takes D at both CK edges"
sentence        "detff_pe_x1 is a pulsed double-edge-triggered flip-flop (DETFF), and Q takes the value of D at both edges of CK."
footprint       detff_pe

kind            detff
ports           {D CK Q VDD VSS}
inputs          {D CK}
outputs         {Q}
clock           CK
data            D

# latch nodes, each at the level of Q or of its complement, which the
# leakage operating points start from
storage         {b Q c !Q}

# from the sizing study: the slow corner's largest load less 30%, and
# the 20% to 80% slew of the slowest clock ramp that captured there
max_capacitance 0.105
max_transition  0.33

# bisection brackets for the first grid point, ns
setup_bracket   {-0.6 0.8}
hold_bracket    {-0.2 1.6}

# combinations at which the whole sign-off run misses the row
# detff_pe_x1_capture_range, as the run names them (the CI run of a
# clean clone at 6a2ec50), for section 1 of the datasheet; the key goes
# when the row is met
capture_misses {
    "typ temp=-40 vdd=1.08"
    "typ temp=-40 vdd=1.2"
    "typ temp=25 vdd=1.08"
    "slow temp=-40 vdd=1.08"
    "slow temp=-40 vdd=1.2"
    "slow temp=-40 vdd=1.32"
    "slow temp=25 vdd=1.08"
    "slow temp=25 vdd=1.2"
}

# sizing study of 'tclsh kadet.tcl size detff_pe_x1'.  The load search
# tops out at the kit flip-flop's max_capacitance (300 fF).
sizing {
    capture    capture_detff_pe_x1
    retain     retain_detff_pe_x1
    long_stage {XI15N XI15P}
    loads      {first 10 step 10 count 30}
    slews      {50 100 200 400 800 1600}

    # supply and temperature combinations
    range {
        {ss 1.08  25} {ss 1.08 -40} {ss 1.20  25} {ss 1.20 -40} {ss 1.32 -40}
        {tt 1.08  25} {tt 1.08 -40} {tt 1.20 -40}
        {ff 1.08 -40}
    }

    sweeps {
        # long stage channel length
        length {
            title    {"channel length of <stage>, the long delay-chain stage (<long_stage>), at 10 fF"}
            runs     capture
            netlists schematic
            corners  {typ slow fast}
            params   {max_capacitance 10f}
            columns {
                "L (um)"           {set XI15N l XI15P l}
                corner             corner
                "pulse after rise" {pulse rise}
                "pulse after fall" {pulse fall}
                "captured 10 fF"   {captured 10}
            }
            values   {0.6 0.8 1.0 1.2 1.4}
        }

        # M17, M18 and M19 finger widths
        base {
            title    {"M17 finger width (base), M18 and M19 finger width (1.4 x base), m=2, <stage> L <long_length> um"}
            runs     loads
            netlists schematic
            corners  {typ slow fast}
            params   {}
            columns {
                "M17 w (um)"              {set XM17 w}
                "M18, M19 w (um)"         {set XM18 w XM19 w}
                corner                    corner
                "captured 10 fF"          {captured 10}
                "largest load"            largest
                "passing above a failure" stray
            }
            values   {{0.385 0.54} {0.54 0.755} {0.77 1.08}}
        }

        # M20 width
        m20 {
            title    {"M20 width, m=1, at 10 fF"}
            runs     capture
            netlists schematic
            corners  {typ slow fast}
            params   {max_capacitance 10f}
            columns {
                "M20 w (um)"     {set XM20 w}
                corner           corner
                "captured 10 fF" {captured 10}
            }
            values   {0.30 0.50 0.80}
        }
    }
}
