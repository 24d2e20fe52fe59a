// One gate with an unconnected input and one on an undriven wire

module floating (input A, input A_N, input VPC, output Y, output Y_N, output Z, output Z_N);
  wire loose;
  drape_pal_inv_vpc open_pin (.A(A),     .VPC(VPC), .Y(Y), .Y_N(Y_N));
  drape_pal_inv_vpc open_net (.A(loose), .A_N(A_N), .VPC(VPC), .Y(Z), .Y_N(Z_N));
endmodule
