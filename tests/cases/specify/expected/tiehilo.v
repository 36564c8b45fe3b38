// ----------------------------------------------------------------------
// tiehilo.v   tie-high and tie-low outputs
//
// Written by 'tclsh kadet.tcl char' from the typical Liberty results.
// Do not edit.
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module tiehilo (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
