// ----------------------------------------------------------------------
// inv_x2.v   inverter, two fingers
//
// Written by 'tclsh kadet.tcl char' from the typical Liberty results.
// Do not edit.
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module inv_x2 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;

  // Delays are the typical tables' entries at the first slew (0.0186 ns)
  // and the load nearest 10 fF (0.002 pF).
  specify
    (A -=> Y) = (0.019, 0.016);
  endspecify
endmodule
