// A PAL gate reading a cell that no LEF holds

module unknown_master (input A, input A_N, input VPCB, input VPC, output Y, output Y_N);
  wire rail, rail_n;
  drape_nosuch_vpcb source (.A(A), .A_N(A_N), .VPCB(VPCB), .Y(rail), .Y_N(rail_n));
  drape_pal_inv_vpc gate   (.A(rail), .A_N(rail_n), .VPC(VPC), .Y(Y), .Y_N(Y_N));
endmodule
