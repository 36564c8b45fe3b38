* ----------------------------------------------------------------------
* detff_jk_x1.spice   single-latch DETFF, pass-transistor XOR pulse
* ----------------------------------------------------------------------

* I9 is the long-channel stage that sets the pulse width.  I19 and I20
* are not in the paper's cell: the XOR alone can't drive the
* transmission gate, so two inverters after it give the pulse P and
* its complement PB.  I21 is not in the paper's cell either: it buffers
* Q from the latch so that the load on Q can't disturb the stored value.

.subckt detff_jk_x1 D CK Q VDD VSS

* delay chain
XI7N n1 CK VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XI7P n1 CK VDD VDD sg13_lv_pmos w=1.08u l=0.13u m=1
XI8N n2 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=1
XI8P n2 n1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u m=1
XI9N n3 n2 VSS VSS sg13_lv_nmos w=0.30u l=0.80u m=1
XI9P n3 n2 VDD VDD sg13_lv_pmos w=1.08u l=0.80u m=1
XI10N n4 n3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XI10P n4 n3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u m=1

* pass-transistor XOR: n4 while CK is low, n3 while CK is high
XM7  p n1 n4 VSS sg13_lv_nmos w=0.30u l=0.13u m=1
XM8  p CK n4 VDD sg13_lv_pmos w=0.32u l=0.13u m=1
XM9  p CK n3 VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XM10 p n1 n3 VDD sg13_lv_pmos w=0.70u l=0.13u m=1

* pulse buffers, P high and PB low for one pulse after each CK edge
XI19N pb p VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XI19P pb p VDD VDD sg13_lv_pmos w=0.48u l=0.13u m=1
XI20N pp pb VSS VSS sg13_lv_nmos w=0.50u l=0.13u m=1
XI20P pp pb VDD VDD sg13_lv_pmos w=0.80u l=0.13u m=1

* transmission gate, D into latch node a during the pulse
XM11 a pp D VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XM12 a pb D VDD sg13_lv_pmos w=0.75u l=0.13u m=2

* latch, I11 forward and I12 the weak feedback
XI11N b a VSS VSS sg13_lv_nmos w=0.50u l=0.13u m=1
XI11P b a VDD VDD sg13_lv_pmos w=0.70u l=0.13u m=1
XI12N a b VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=1
XI12P a b VDD VDD sg13_lv_pmos w=0.30u l=0.13u m=1

* output, Q = a
XI21N Q b VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XI21P Q b VDD VDD sg13_lv_pmos w=1.08u l=0.13u m=1

.ends detff_jk_x1
