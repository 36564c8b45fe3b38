// ----------------------------------------------------------------------
// buf_x4.v   buffer, x4 output stage
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module buf_x4 (A, X);
  input  A;
  output X;

  assign X = A;
endmodule
