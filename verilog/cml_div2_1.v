`timescale 1ps / 1fs
// cml_div2_1: static divide-by-2, Q toggles at every rising CK. It has no reset, so its state at
// power-up is not defined. The model starts with Q low, the start key given to sign-off.
module cml_div2_1 (CK, CK_N, Q, Q_N, VB);
  input CK;
  input CK_N;
  output reg Q;
  output Q_N;
  input VB;

  initial Q = 1'b0;

  always @(posedge CK)
    Q <= ~Q;

  assign Q_N = ~Q;
  // delays from the typical corner's Liberty, written by char/specify.tcl (make char)
  specify
    (posedge CK => (Q -: Q)) = (8.395, 9.470);
    (negedge CK_N => (Q -: Q)) = (8.395, 9.470);
    (posedge CK => (Q_N +: Q)) = (8.700, 9.950);
    (negedge CK_N => (Q_N +: Q)) = (8.700, 9.950);
  endspecify
endmodule
