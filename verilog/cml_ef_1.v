module cml_ef_1 (A, A_N, Y, Y_N, VB);
  input A;
  input A_N;
  output Y;
  output Y_N;
  input VB;

  assign Y = A;
  assign Y_N = A_N;
endmodule
