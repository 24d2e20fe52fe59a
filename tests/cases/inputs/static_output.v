// A PAL gate reading CMOS inverters

module static_output (input A, input A_N, input VPC, output Y, output Y_N);
  wire rail, rail_n;
  drape_inv_1 true_rail  (.A(A_N), .Y(rail));
  drape_inv_1 false_rail (.A(A),   .Y(rail_n));
  drape_pal_inv_vpc gate (.A(rail), .A_N(rail_n), .VPC(VPC), .Y(Y), .Y_N(Y_N));
endmodule
