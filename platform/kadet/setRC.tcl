# ======================================================================
# setRC.tcl   wire resistance and capacitance of the kit's metal stack
# ======================================================================

# The metal stack is the kit's own, so the flow's IHP figures serve as
# they stand.
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
