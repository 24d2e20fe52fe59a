// Written by char/specify.py from cells/drape_lpal_xor2.v, without delays, because the typical Liberty does not hold it yet
`timescale 1ns/1ps
// LPAL dual-rail XOR/XNOR, holding its outputs while MODE is high
module drape_lpal_xor2_vpcb (A, A_N, B, B_N, MODE, MODE_N, VPCB, Y, Y_N);
  input A;
  input A_N;
  input B;
  input B_N;
  input MODE;
  input MODE_N;
  input VPCB;
  output Y;
  output Y_N;
  reg Y;
  reg Y_N;

  always @(*)
    if (!MODE) begin
      Y = VPCB & ((A & B_N) | (A_N & B));
      Y_N = VPCB & ((A & B) | (A_N & B_N));
    end
endmodule
