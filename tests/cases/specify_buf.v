module cml_buf_1 (A, Y);
  input A;
  output Y;

  assign Y = A;
  specify
    (A => Y) = (0, 0);
  endspecify
endmodule
