`timescale 1ps / 1fs
module cml_ef_1 (A, A_N, Y, Y_N, VB);
  input A;
  input A_N;
  output Y;
  output Y_N;
  input VB;

  assign Y = A;
  assign Y_N = A_N;
  // delays from the typical corner's Liberty, written by char/specify.tcl (make char)
  specify
    (A => Y) = (1.513, 1.781);
    (A_N => Y) = (1.513, 1.781);
    (A_N => Y_N) = (1.495, 1.742);
    (A => Y_N) = (1.495, 1.742);
  endspecify
endmodule
