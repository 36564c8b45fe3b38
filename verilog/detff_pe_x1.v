// ----------------------------------------------------------------------
// detff_pe_x1.v   pulsed DETFF, Q takes D at both CK edges
//
// Written by 'tclsh kadet.tcl char' from the typical Liberty results.
// Do not edit.
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module detff_pe_x1 (D, CK, Q);
  input  D;
  input  CK;
  output Q;
  reg    Q;

  always @(posedge CK or negedge CK)
    Q <= D;

  // Paths are the typical tables' entries at the first slew (0.0186 ns)
  // and the load nearest 10 fF (0.00819 pF).
  // Each setup and hold limit is the greatest entry of its timing
  // group's rise and fall constraint tables, and each width is the
  // min_pulse_width of that clock level.
  specify
    specparam tcq_rise_rise = 0.270;
    specparam tcq_rise_fall = 0.354;
    specparam tcq_fall_rise = 0.268;
    specparam tcq_fall_fall = 0.354;
    specparam setup_rise    = 0.039;
    specparam setup_fall    = 0.036;
    specparam hold_rise     = 0.568;
    specparam hold_fall     = 0.630;
    specparam width_high    = 0.213;
    specparam width_low     = 0.202;

    (posedge CK => (Q +: D)) = (tcq_rise_rise, tcq_rise_fall);
    (negedge CK => (Q +: D)) = (tcq_fall_rise, tcq_fall_fall);

    $setup(D, posedge CK, setup_rise);
    $setup(D, negedge CK, setup_fall);
    $hold(posedge CK, D, hold_rise);
    $hold(negedge CK, D, hold_fall);
    $width(posedge CK, width_high);
    $width(negedge CK, width_low);
  endspecify
endmodule
