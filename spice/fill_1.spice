* ----------------------------------------------------------------------
* fill_1.spice   one-site row filler
* ----------------------------------------------------------------------

.subckt fill_1 VDD VSS
.ends fill_1
