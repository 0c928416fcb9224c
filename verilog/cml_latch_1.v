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
    (D => Q) = (6.858, 5.967);
    (D_N => Q) = (6.858, 5.967);
    (posedge CK => (Q : D)) = (8.194, 9.401);
    (negedge CK_N => (Q : D)) = (8.194, 9.401);
    (D_N => Q_N) = (6.205, 6.789);
    (D => Q_N) = (6.205, 6.789);
    (posedge CK => (Q_N : D_N)) = (8.270, 9.540);
    (negedge CK_N => (Q_N : D_N)) = (8.270, 9.540);
    $setuphold(negedge CK, D, -1.066, 1.514);
  endspecify
endmodule
