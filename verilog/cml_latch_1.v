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
endmodule
