// ----------------------------------------------------------------------
// buf_x4.v   buffer, x4 output stage
//
// Written by 'tclsh kadet.tcl char' from the typical Liberty results.
// Do not edit.
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module buf_x4 (A, X);
  input  A;
  output X;

  assign X = A;

  // Delays are the typical tables' entries at the first slew (0.0186 ns)
  // and the load nearest 10 fF (0.004 pF).
  specify
    (A +=> X) = (0.063, 0.049);
  endspecify
endmodule
