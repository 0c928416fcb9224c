module cml_latch_1 (D, CK, Q);
  input D;
  input CK;
  output reg Q;

  always @(*)
    if (CK) Q = D;
  specify
    (D => Q) = (0, 0);
    (posedge CK => (Q : D)) = (0, 0);
    $setuphold(negedge CK, D, 0, 0);
  endspecify
endmodule
