// Written by char/specify.py from cells/drape_lpal_inv.v, without delays, because the typical Liberty does not hold it yet
`timescale 1ns/1ps
// LPAL dual-rail inverter, a PAL inverter that holds its outputs while MODE is high
module drape_lpal_inv_vpc (A, A_N, MODE, MODE_N, VPC, Y, Y_N);
  input A;
  input A_N;
  input MODE;
  input MODE_N;
  input VPC;
  output Y;
  output Y_N;
  reg Y;
  reg Y_N;

  always @(*)
    if (!MODE) begin
      Y = VPC & A_N;
      Y_N = VPC & A;
    end
endmodule
