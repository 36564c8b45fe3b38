* ----------------------------------------------------------------------
* tiehilo.spice   tie-high and tie-low outputs
* ----------------------------------------------------------------------

* Each output transistor takes its gate from a diode-connected device,
* never from a rail, so that no gate oxide sits directly on a supply.

.subckt tiehilo HI LO VDD VSS
XN0 nl nl VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
XP1 HI nl VDD VDD sg13_lv_pmos w=1.08u l=0.13u m=1
XP0 nh nh VDD VDD sg13_lv_pmos w=1.08u l=0.13u m=1
XN1 LO nh VSS VSS sg13_lv_nmos w=0.80u l=0.13u m=1
.ends tiehilo
