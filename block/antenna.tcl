# ======================================================================
# antenna.tcl   antenna_3 on the d[0] input net
# ======================================================================

# The diode is added by the flow and not by the RTL, because it has no
# logic function for synthesis to keep. Its rails join the supply nets
# when the power grid connects every VDD and VSS pin.
set block  [ord::get_db_block]
set master [[ord::get_db] findMaster antenna_3]
set net    [$block findNet {d[0]}]
if {$master eq "NULL" || $net eq "NULL"} {
    error "antenna.tcl: no antenna_3 master or no net d\[0\]"
}
set diode [odb::dbInst_create $block $master d0_antenna]
[$diode findITerm A] connect $net
