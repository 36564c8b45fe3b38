* test case of views.test, written by make_cases.sh: PMOS 1.00 um wide, 1.08 um drawn
* ----------------------------------------------------------------------
* inv_x2.spice   inverter, two fingers
* ----------------------------------------------------------------------

.subckt inv_x2 A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=2
XP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u m=2
.ends inv_x2
