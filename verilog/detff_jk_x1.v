// ----------------------------------------------------------------------
// detff_jk_x1.v   single-latch DETFF, Q takes D at both CK edges
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module detff_jk_x1 (D, CK, Q);
  input  D;
  input  CK;
  output Q;
  reg    Q;

  always @(posedge CK or negedge CK)
    Q <= D;

  // The characteriser writes these values from the typical Liberty;
  // until it does, every path and limit is zero.
  specify
    specparam tcq_rise_rise = 0.0;
    specparam tcq_rise_fall = 0.0;
    specparam tcq_fall_rise = 0.0;
    specparam tcq_fall_fall = 0.0;
    specparam setup_rise    = 0.0;
    specparam setup_fall    = 0.0;
    specparam hold_rise     = 0.0;
    specparam hold_fall     = 0.0;

    (posedge CK => (Q +: D)) = (tcq_rise_rise, tcq_rise_fall);
    (negedge CK => (Q +: D)) = (tcq_fall_rise, tcq_fall_fall);

    $setup(D, posedge CK, setup_rise);
    $setup(D, negedge CK, setup_fall);
    $hold(posedge CK, D, hold_rise);
    $hold(negedge CK, D, hold_fall);
  endspecify
endmodule
