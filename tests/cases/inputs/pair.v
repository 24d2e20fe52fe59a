// A VPCB gate whose true rail comes from a VPC gate and whose false rail from a VPCB gate

module pair (input A, input A_N, input VPC, input VPCB, output Y, output Y_N);
  wire rail, rail_n, other, other_n;
  drape_pal_inv_vpc  good (.A(A),    .A_N(A_N),     .VPC(VPC),   .Y(rail),  .Y_N(rail_n));
  drape_pal_inv_vpcb bad  (.A(A),    .A_N(A_N),     .VPCB(VPCB), .Y(other), .Y_N(other_n));
  drape_pal_inv_vpcb gate (.A(rail), .A_N(other_n), .VPCB(VPCB), .Y(Y),     .Y_N(Y_N));
endmodule
