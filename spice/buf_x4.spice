* ----------------------------------------------------------------------
* buf_x4.spice   buffer, x2 input PMOS and x4 output stage
* ----------------------------------------------------------------------

.subckt buf_x4 A X VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XP0 n1 A VDD VDD sg13_lv_pmos w=1.08u l=0.13u m=2
XN1 X n1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=4
XP1 X n1 VDD VDD sg13_lv_pmos w=1.08u l=0.13u m=4
.ends buf_x4
