// Static CMOS buffer
module drape_buf_1 (A, Y);
  input A;
  output Y;

  assign Y = A;
endmodule
