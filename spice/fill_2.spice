* ----------------------------------------------------------------------
* fill_2.spice   two-site row filler
* ----------------------------------------------------------------------

.subckt fill_2 VDD VSS
.ends fill_2
