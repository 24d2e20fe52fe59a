// A three-input VPCB gate known only from its LEF, its C input on a tie cell

module tie (input A, input A_N, input B, input B_N, input C_N, input MODE, input MODE_N,
            input VPC, input VPCB, output Y, output Y_N);
  wire [2:1] rail;
  wire [2:1] rail_n;
  wire high;
  drape_lpal_inv_vpc first  (.A(A), .A_N(A_N), .MODE(MODE), .MODE_N(MODE_N), .VPC(VPC), .Y(rail[1]), .Y_N(rail_n[1]));
  drape_lpal_inv_vpc second (.A(B), .A_N(B_N), .MODE(MODE), .MODE_N(MODE_N), .VPC(VPC), .Y(rail[2]), .Y_N(rail_n[2]));
  case_tie_hi tie_high (.L_HI(high));
  case_and3_vpcb gate (.A(rail[1]), .A_N(rail_n[1]), .B(rail[2]), .B_N(rail_n[2]), .C(high), .C_N(C_N),
                       .MODE(MODE), .MODE_N(MODE_N), .VPCB(VPCB), .Y(Y), .Y_N(Y_N));
endmodule
