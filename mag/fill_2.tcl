#-----------------------------------------------------------------------
# fill_2.tcl   fill_2 layout, two-site row filler
#-----------------------------------------------------------------------

set width 0.96
kadet::frame fill_2 $width
property LEFclass "CORE SPACER"

# pins
kadet::rail_pins $width 1 2
