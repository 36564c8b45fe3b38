#-----------------------------------------------------------------------
# fill_1.tcl   fill_1 layout, one-site row filler
#-----------------------------------------------------------------------

set width 0.48
kadet::frame fill_1 $width
property LEFclass "CORE SPACER"

# Two ntap sides 0.15 wide leave 0.18 of Activ space here, under Act.b
# (0.21), so the ntap ring is one solid block.  The ptap sides (0.25
# each) already overlap.
kadet::rect nsd 0 [lindex $kadet::ntap_inner 0] $width [lindex $kadet::ntap_rail 1]

# pins
kadet::rail_pins $width 1 2
