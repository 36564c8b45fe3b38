// ----------------------------------------------------------------------
// antenna_3.v   antenna diodes on one input
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module antenna_3 (A);
  input A;
endmodule
