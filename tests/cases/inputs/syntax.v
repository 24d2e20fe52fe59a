// A PAL gate with a missing comma

module syntax (input A, input A_N, input VPC, output Y, output Y_N);
  drape_pal_inv_vpc gate (.A(A) .A_N(A_N), .VPC(VPC), .Y(Y), .Y_N(Y_N));
endmodule
