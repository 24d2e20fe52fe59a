// A PAL gate with its inputs tied to constants

module constant (input VPC, output Y, output Y_N);
  drape_pal_inv_vpc gate (.A(1'b1), .A_N(1'b0), .VPC(VPC), .Y(Y), .Y_N(Y_N));
endmodule
