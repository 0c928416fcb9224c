`timescale 1ps / 1fs
module cml_buf_1 (A, A_N, Y, Y_N, VB);
  input A;
  input A_N;
  output Y;
  output Y_N;
  input VB;

  assign Y = A;
  assign Y_N = A_N;
  // delays from the typical corner's Liberty, written by char/specify.tcl (make char)
  specify
    (A => Y) = (4.907, 4.205);
    (A_N => Y) = (4.907, 4.205);
    (A_N => Y_N) = (4.067, 4.829);
    (A => Y_N) = (4.067, 4.829);
  endspecify
endmodule
