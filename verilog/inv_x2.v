// ----------------------------------------------------------------------
// inv_x2.v   inverter, two fingers
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module inv_x2 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;
endmodule
