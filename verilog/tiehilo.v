// ----------------------------------------------------------------------
// tiehilo.v   tie-high and tie-low outputs
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module tiehilo (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
