// A cell with both power-clock pins, whose phase cannot be told

module two_clocks (input A, input A_N, input VPC, input VPCB, output Y, output Y_N);
  case_two_clocks gate (.A(A), .A_N(A_N), .VPC(VPC), .VPCB(VPCB), .Y(Y), .Y_N(Y_N));
endmodule
