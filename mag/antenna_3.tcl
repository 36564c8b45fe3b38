#-----------------------------------------------------------------------
# antenna_3.tcl   antenna_3 layout, three-site antenna diode
#-----------------------------------------------------------------------

set width 1.44
kadet::frame antenna_3 $width
property LEFclass "CORE ANTENNACELL"

# N+ diode in the substrate, Act.b and pSD.d inside the ptap ring
kadet::rect ndiode 0.46 0.39 0.98 1.61
foreach y {0.58 0.92 1.26} {
    kadet::rect ndic 0.64 $y 0.80 [expr {$y + 0.16}]
}

# P+ diode in the NWell, pSD.c plus pSD.d1 inside the ntap ring
kadet::rect pdiode 0.36 3.15 1.08 4.65
foreach x {0.47 0.81} {
    foreach y {3.31 3.65 3.99 4.33} {
        kadet::rect pdic $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# pin A: both diodes, a bar across the inner ring sides and a landing
kadet::rect metal1 0.42 3.26 1.02 4.54
kadet::bar 0.72 0.53 3.26
set a [kadet::landing 0.48 0.72]

# pins
kadet::pin A {*}$a 1 input
kadet::rail_pins $width 2 3
