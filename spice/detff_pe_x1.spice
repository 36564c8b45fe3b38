* ----------------------------------------------------------------------
* detff_pe_x1.spice   pulsed DETFF, floating inverter M17/M18
* ----------------------------------------------------------------------

* I15 is the long-channel stage that sets the pulse width.  It follows
* I14 so that n1, which switches the XOR, stays lightly loaded.  I18 is
* not in the paper's cell: the XOR alone gives too slow a pulse edge at
* 1.2 V.  The XOR's devices are unequal on purpose.  While n1 lags CK,
* M15 fights M13 after a rising edge and M14 fights M16 after a falling
* one.  M15 is wide and M13 narrow so that the NMOS passing a one wins,
* and M14 is narrow so that both pulses start together after extraction.

.subckt detff_pe_x1 D CK Q VDD VSS

* delay chain
XI13N n1 CK VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XI13P n1 CK VDD VDD sg13_lv_pmos w=1.08u l=0.13u m=1
XI14N n2 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=1
XI14P n2 n1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u m=1
XI15N n3 n2 VSS VSS sg13_lv_nmos w=0.30u l=1.00u m=1
XI15P n3 n2 VDD VDD sg13_lv_pmos w=1.08u l=1.00u m=1
XI16N n4 n3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XI16P n4 n3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u m=1

* pass-transistor XOR: n4 while CK is low, n3 while CK is high
XM13 p n1 n4 VSS sg13_lv_nmos w=0.30u l=0.13u m=1
XM14 p CK n4 VDD sg13_lv_pmos w=0.36u l=0.13u m=1
XM15 p CK n3 VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XM16 p n1 n3 VDD sg13_lv_pmos w=0.70u l=0.13u m=1

* pulse buffer, PB low for one pulse after each CK edge
XI18N pb p VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XI18P pb p VDD VDD sg13_lv_pmos w=0.48u l=0.13u m=1

* floating inverter
XM18 b pb D VDD sg13_lv_pmos w=1.08u l=0.13u m=2
XM17 b pb Q VSS sg13_lv_nmos w=0.77u l=0.13u m=2

* inverter on B
XM19 c b VDD VDD sg13_lv_pmos w=1.08u l=0.13u m=2
XM20 c b VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=1

* output
XI17N Q c VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XI17P Q c VDD VDD sg13_lv_pmos w=1.08u l=0.13u m=1

.ends detff_pe_x1
