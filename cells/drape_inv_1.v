// Static CMOS inverter
module drape_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = !A;
endmodule
