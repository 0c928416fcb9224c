module cml_buf_1 (A, A_N, Y);
  input A;
  input A_N;
  output Y;

  assign Y = A;
  specify
    (A => Y) = (0, 0);
    (A_N => Y) = (0, 0);
  endspecify
endmodule
