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
    (D => Q) = (6.807, 5.883);
    (D_N => Q) = (6.807, 5.883);
    (posedge CK => (Q : D)) = (8.108, 9.265);
    (negedge CK_N => (Q : D)) = (8.108, 9.265);
    (D_N => Q_N) = (6.156, 6.703);
    (D => Q_N) = (6.156, 6.703);
    (posedge CK => (Q_N : D_N)) = (8.185, 9.399);
    (negedge CK_N => (Q_N : D_N)) = (8.185, 9.399);
    $setuphold(negedge CK, D, -1.066, 1.514);
  endspecify
endmodule
