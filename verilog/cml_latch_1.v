`timescale 1ps / 1fs
module cml_latch_1 (D, D_N, CK, CK_N, Q, Q_N, VB);
  input D;
  input D_N;
  input CK;
  input CK_N;
  output reg Q;
  output reg Q_N;
  input VB;

  always @(*)
    if (CK) begin
      Q = D;
      Q_N = D_N;
    end
  // delays from the typical corner's Liberty, written by char/specify.tcl (make char)
  specify
    (D => Q) = (7.881, 6.832);
    (D_N => Q) = (7.881, 6.832);
    (posedge CK => (Q : D)) = (9.161, 10.475);
    (negedge CK_N => (Q : D)) = (9.161, 10.475);
    (D_N => Q_N) = (7.094, 7.745);
    (D => Q_N) = (7.094, 7.745);
    (posedge CK => (Q_N : D_N)) = (9.100, 10.543);
    (negedge CK_N => (Q_N : D_N)) = (9.100, 10.543);
    $setuphold(negedge CK, D, -0.664, 1.208);
  endspecify
endmodule
