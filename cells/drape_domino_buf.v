// Footed domino buffer, reset while CLK is low
module drape_domino_buf (A, CLK, Y);
  input A;
  input CLK;
  output Y;

  assign Y = CLK & A;
endmodule
