// Dense block, written by tests/cases/dense/make_dense.py --seed 21 --pal 80 --lpal 36 --and2 12 --xor2 12 --inv 50 --levels 14

module dense (
  input  VPC,
  input  VPCB,
  input  mode0,
  input  mode0_n,
  input  in0,
  input  in0_n,
  input  in1,
  input  in1_n,
  input  in2,
  input  in2_n,
  input  in3,
  input  in3_n,
  input  in4,
  input  in4_n,
  input  in4b,
  input  in4b_n,
  input  in5,
  input  in5_n,
  input  in6,
  input  in6_n,
  input  in7,
  input  in7_n,
  input  in8,
  input  in8_n,
  input  in9,
  input  in9_n,
  input  in9b,
  input  in9b_n,
  input  mode1,
  input  mode1_n,
  input  b0,
  input  b1,
  input  b2,
  input  b3,
  input  b4,
  input  b5,
  input  b6,
  input  b7,
  input  b8,
  input  b9,
  output pal_13_0_y,
  output pal_13_0_yn,
  output pal_13_1_y,
  output pal_13_1_yn,
  output pal_13_2_y,
  output pal_13_2_yn,
  output pal_13_3_y,
  output pal_13_3_yn,
  output lpal_13_4_y,
  output lpal_13_4_yn,
  output lpal_13_5_y,
  output lpal_13_5_yn,
  output pal_13_6_y,
  output pal_13_6_yn,
  output pal_13_7_y,
  output pal_13_7_yn,
  output pal_13_8_y,
  output pal_13_8_yn,
  output pal_13_9_y,
  output pal_13_9_yn,
  output c0_3,
  output c1_2,
  output c2_7,
  output c3_4,
  output c4_5,
  output c5_5,
  output c6_3,
  output c7_5,
  output c8_2,
  output c9_4
);

  wire pal_0_0_y;
  wire pal_0_0_yn;
  wire pal_0_1_y;
  wire pal_0_1_yn;
  wire pal_0_2_y;
  wire pal_0_2_yn;
  wire lpal_0_3_y;
  wire lpal_0_3_yn;
  wire xor2_0_4_y;
  wire xor2_0_4_yn;
  wire pal_0_5_y;
  wire pal_0_5_yn;
  wire pal_0_6_y;
  wire pal_0_6_yn;
  wire pal_0_7_y;
  wire pal_0_7_yn;
  wire pal_0_8_y;
  wire pal_0_8_yn;
  wire and2_0_9_y;
  wire and2_0_9_yn;
  wire xor2_1_0_y;
  wire xor2_1_0_yn;
  wire pal_1_1_y;
  wire pal_1_1_yn;
  wire xor2_1_2_y;
  wire xor2_1_2_yn;
  wire and2_1_3_y;
  wire and2_1_3_yn;
  wire pal_1_4_y;
  wire pal_1_4_yn;
  wire pal_1_5_y;
  wire pal_1_5_yn;
  wire and2_1_6_y;
  wire and2_1_6_yn;
  wire pal_1_7_y;
  wire pal_1_7_yn;
  wire pal_1_8_y;
  wire pal_1_8_yn;
  wire lpal_1_9_y;
  wire lpal_1_9_yn;
  wire pal_2_0_y;
  wire pal_2_0_yn;
  wire pal_2_1_y;
  wire pal_2_1_yn;
  wire lpal_2_2_y;
  wire lpal_2_2_yn;
  wire pal_2_3_y;
  wire pal_2_3_yn;
  wire pal_2_4_y;
  wire pal_2_4_yn;
  wire pal_2_5_y;
  wire pal_2_5_yn;
  wire lpal_2_6_y;
  wire lpal_2_6_yn;
  wire xor2_2_7_y;
  wire xor2_2_7_yn;
  wire pal_2_8_y;
  wire pal_2_8_yn;
  wire pal_2_9_y;
  wire pal_2_9_yn;
  wire and2_3_0_y;
  wire and2_3_0_yn;
  wire pal_3_1_y;
  wire pal_3_1_yn;
  wire pal_3_2_y;
  wire pal_3_2_yn;
  wire lpal_3_3_y;
  wire lpal_3_3_yn;
  wire pal_3_4_y;
  wire pal_3_4_yn;
  wire pal_3_5_y;
  wire pal_3_5_yn;
  wire lpal_3_6_y;
  wire lpal_3_6_yn;
  wire xor2_3_7_y;
  wire xor2_3_7_yn;
  wire lpal_3_8_y;
  wire lpal_3_8_yn;
  wire lpal_3_9_y;
  wire lpal_3_9_yn;
  wire lpal_4_0_y;
  wire lpal_4_0_yn;
  wire and2_4_1_y;
  wire and2_4_1_yn;
  wire pal_4_2_y;
  wire pal_4_2_yn;
  wire pal_4_3_y;
  wire pal_4_3_yn;
  wire pal_4_4_y;
  wire pal_4_4_yn;
  wire pal_4_5_y;
  wire pal_4_5_yn;
  wire pal_4_6_y;
  wire pal_4_6_yn;
  wire pal_4_7_y;
  wire pal_4_7_yn;
  wire and2_4_8_y;
  wire and2_4_8_yn;
  wire and2_4_9_y;
  wire and2_4_9_yn;
  wire xor2_5_0_y;
  wire xor2_5_0_yn;
  wire pal_5_1_y;
  wire pal_5_1_yn;
  wire lpal_5_2_y;
  wire lpal_5_2_yn;
  wire pal_5_3_y;
  wire pal_5_3_yn;
  wire lpal_5_4_y;
  wire lpal_5_4_yn;
  wire lpal_5_5_y;
  wire lpal_5_5_yn;
  wire pal_5_6_y;
  wire pal_5_6_yn;
  wire pal_5_7_y;
  wire pal_5_7_yn;
  wire pal_5_8_y;
  wire pal_5_8_yn;
  wire lpal_5_9_y;
  wire lpal_5_9_yn;
  wire pal_6_0_y;
  wire pal_6_0_yn;
  wire and2_6_1_y;
  wire and2_6_1_yn;
  wire pal_6_2_y;
  wire pal_6_2_yn;
  wire and2_6_3_y;
  wire and2_6_3_yn;
  wire pal_6_4_y;
  wire pal_6_4_yn;
  wire xor2_6_5_y;
  wire xor2_6_5_yn;
  wire lpal_6_6_y;
  wire lpal_6_6_yn;
  wire pal_6_7_y;
  wire pal_6_7_yn;
  wire pal_6_8_y;
  wire pal_6_8_yn;
  wire pal_6_9_y;
  wire pal_6_9_yn;
  wire lpal_7_0_y;
  wire lpal_7_0_yn;
  wire pal_7_1_y;
  wire pal_7_1_yn;
  wire pal_7_2_y;
  wire pal_7_2_yn;
  wire lpal_7_3_y;
  wire lpal_7_3_yn;
  wire pal_7_4_y;
  wire pal_7_4_yn;
  wire pal_7_5_y;
  wire pal_7_5_yn;
  wire pal_7_6_y;
  wire pal_7_6_yn;
  wire and2_7_7_y;
  wire and2_7_7_yn;
  wire pal_7_8_y;
  wire pal_7_8_yn;
  wire pal_7_9_y;
  wire pal_7_9_yn;
  wire pal_8_0_y;
  wire pal_8_0_yn;
  wire pal_8_1_y;
  wire pal_8_1_yn;
  wire lpal_8_2_y;
  wire lpal_8_2_yn;
  wire pal_8_3_y;
  wire pal_8_3_yn;
  wire lpal_8_4_y;
  wire lpal_8_4_yn;
  wire lpal_8_5_y;
  wire lpal_8_5_yn;
  wire lpal_8_6_y;
  wire lpal_8_6_yn;
  wire lpal_8_7_y;
  wire lpal_8_7_yn;
  wire pal_8_8_y;
  wire pal_8_8_yn;
  wire xor2_8_9_y;
  wire xor2_8_9_yn;
  wire and2_9_0_y;
  wire and2_9_0_yn;
  wire xor2_9_1_y;
  wire xor2_9_1_yn;
  wire pal_9_2_y;
  wire pal_9_2_yn;
  wire pal_9_3_y;
  wire pal_9_3_yn;
  wire pal_9_4_y;
  wire pal_9_4_yn;
  wire pal_9_5_y;
  wire pal_9_5_yn;
  wire pal_9_6_y;
  wire pal_9_6_yn;
  wire lpal_9_7_y;
  wire lpal_9_7_yn;
  wire pal_9_8_y;
  wire pal_9_8_yn;
  wire lpal_9_9_y;
  wire lpal_9_9_yn;
  wire lpal_10_0_y;
  wire lpal_10_0_yn;
  wire pal_10_1_y;
  wire pal_10_1_yn;
  wire lpal_10_2_y;
  wire lpal_10_2_yn;
  wire xor2_10_3_y;
  wire xor2_10_3_yn;
  wire pal_10_4_y;
  wire pal_10_4_yn;
  wire pal_10_5_y;
  wire pal_10_5_yn;
  wire pal_10_6_y;
  wire pal_10_6_yn;
  wire pal_10_7_y;
  wire pal_10_7_yn;
  wire xor2_10_8_y;
  wire xor2_10_8_yn;
  wire lpal_10_9_y;
  wire lpal_10_9_yn;
  wire pal_11_0_y;
  wire pal_11_0_yn;
  wire lpal_11_1_y;
  wire lpal_11_1_yn;
  wire lpal_11_2_y;
  wire lpal_11_2_yn;
  wire and2_11_3_y;
  wire and2_11_3_yn;
  wire pal_11_4_y;
  wire pal_11_4_yn;
  wire pal_11_5_y;
  wire pal_11_5_yn;
  wire pal_11_6_y;
  wire pal_11_6_yn;
  wire lpal_11_7_y;
  wire lpal_11_7_yn;
  wire pal_11_8_y;
  wire pal_11_8_yn;
  wire xor2_11_9_y;
  wire xor2_11_9_yn;
  wire pal_12_0_y;
  wire pal_12_0_yn;
  wire pal_12_1_y;
  wire pal_12_1_yn;
  wire lpal_12_2_y;
  wire lpal_12_2_yn;
  wire lpal_12_3_y;
  wire lpal_12_3_yn;
  wire lpal_12_4_y;
  wire lpal_12_4_yn;
  wire pal_12_5_y;
  wire pal_12_5_yn;
  wire pal_12_6_y;
  wire pal_12_6_yn;
  wire lpal_12_7_y;
  wire lpal_12_7_yn;
  wire lpal_12_8_y;
  wire lpal_12_8_yn;
  wire pal_12_9_y;
  wire pal_12_9_yn;
  wire c0_0;
  wire c0_1;
  wire c0_2;
  wire c1_0;
  wire c1_1;
  wire c2_0;
  wire c2_1;
  wire c2_2;
  wire c2_3;
  wire c2_4;
  wire c2_5;
  wire c2_6;
  wire c3_0;
  wire c3_1;
  wire c3_2;
  wire c3_3;
  wire c4_0;
  wire c4_1;
  wire c4_2;
  wire c4_3;
  wire c4_4;
  wire c5_0;
  wire c5_1;
  wire c5_2;
  wire c5_3;
  wire c5_4;
  wire c6_0;
  wire c6_1;
  wire c6_2;
  wire c7_0;
  wire c7_1;
  wire c7_2;
  wire c7_3;
  wire c7_4;
  wire c8_0;
  wire c8_1;
  wire c9_0;
  wire c9_1;
  wire c9_2;
  wire c9_3;

  drape_pal_inv_vpc pal_0_0 (.A(in0), .A_N(in0_n), .VPC(VPC), .Y(pal_0_0_y), .Y_N(pal_0_0_yn));
  drape_pal_inv_vpc pal_0_1 (.A(in1), .A_N(in1_n), .VPC(VPC), .Y(pal_0_1_y), .Y_N(pal_0_1_yn));
  drape_pal_inv_vpc pal_0_2 (.A(in2), .A_N(in2_n), .VPC(VPC), .Y(pal_0_2_y), .Y_N(pal_0_2_yn));
  drape_lpal_inv_vpc lpal_0_3 (.A(in3), .A_N(in3_n), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal_0_3_y), .Y_N(lpal_0_3_yn));
  drape_lpal_xor2_vpc xor2_0_4 (.A(in4), .A_N(in4_n), .B(in4b), .B_N(in4b_n), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(xor2_0_4_y), .Y_N(xor2_0_4_yn));
  drape_pal_inv_vpc pal_0_5 (.A(in5), .A_N(in5_n), .VPC(VPC), .Y(pal_0_5_y), .Y_N(pal_0_5_yn));
  drape_pal_inv_vpc pal_0_6 (.A(in6), .A_N(in6_n), .VPC(VPC), .Y(pal_0_6_y), .Y_N(pal_0_6_yn));
  drape_pal_inv_vpc pal_0_7 (.A(in7), .A_N(in7_n), .VPC(VPC), .Y(pal_0_7_y), .Y_N(pal_0_7_yn));
  drape_pal_inv_vpc pal_0_8 (.A(in8), .A_N(in8_n), .VPC(VPC), .Y(pal_0_8_y), .Y_N(pal_0_8_yn));
  drape_lpal_and2_vpc and2_0_9 (.A(in9), .A_N(in9_n), .B(in9b), .B_N(in9b_n), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(and2_0_9_y), .Y_N(and2_0_9_yn));
  drape_lpal_xor2_vpcb xor2_1_0 (.A(pal_0_2_y), .A_N(pal_0_2_yn), .B(pal_0_8_yn), .B_N(pal_0_8_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(xor2_1_0_y), .Y_N(xor2_1_0_yn));
  drape_pal_inv_vpcb pal_1_1 (.A(pal_0_8_yn), .A_N(pal_0_8_y), .VPCB(VPCB), .Y(pal_1_1_y), .Y_N(pal_1_1_yn));
  drape_lpal_xor2_vpcb xor2_1_2 (.A(pal_0_7_y), .A_N(pal_0_7_yn), .B(pal_0_6_yn), .B_N(pal_0_6_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(xor2_1_2_y), .Y_N(xor2_1_2_yn));
  drape_lpal_and2_vpcb and2_1_3 (.A(pal_0_6_yn), .A_N(pal_0_6_y), .B(pal_0_5_y), .B_N(pal_0_5_yn), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(and2_1_3_y), .Y_N(and2_1_3_yn));
  drape_pal_inv_vpcb pal_1_4 (.A(pal_0_5_y), .A_N(pal_0_5_yn), .VPCB(VPCB), .Y(pal_1_4_y), .Y_N(pal_1_4_yn));
  drape_pal_inv_vpcb pal_1_5 (.A(pal_0_1_yn), .A_N(pal_0_1_y), .VPCB(VPCB), .Y(pal_1_5_y), .Y_N(pal_1_5_yn));
  drape_lpal_and2_vpcb and2_1_6 (.A(lpal_0_3_y), .A_N(lpal_0_3_yn), .B(pal_0_0_y), .B_N(pal_0_0_yn), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(and2_1_6_y), .Y_N(and2_1_6_yn));
  drape_pal_inv_vpcb pal_1_7 (.A(pal_0_0_yn), .A_N(pal_0_0_y), .VPCB(VPCB), .Y(pal_1_7_y), .Y_N(pal_1_7_yn));
  drape_pal_inv_vpcb pal_1_8 (.A(and2_0_9_yn), .A_N(and2_0_9_y), .VPCB(VPCB), .Y(pal_1_8_y), .Y_N(pal_1_8_yn));
  drape_lpal_inv_vpcb lpal_1_9 (.A(xor2_0_4_yn), .A_N(xor2_0_4_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal_1_9_y), .Y_N(lpal_1_9_yn));
  drape_pal_inv_vpc pal_2_0 (.A(pal_1_5_yn), .A_N(pal_1_5_y), .VPC(VPC), .Y(pal_2_0_y), .Y_N(pal_2_0_yn));
  drape_pal_inv_vpc pal_2_1 (.A(and2_1_3_yn), .A_N(and2_1_3_y), .VPC(VPC), .Y(pal_2_1_y), .Y_N(pal_2_1_yn));
  drape_lpal_inv_vpc lpal_2_2 (.A(xor2_1_0_y), .A_N(xor2_1_0_yn), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal_2_2_y), .Y_N(lpal_2_2_yn));
  drape_pal_inv_vpc pal_2_3 (.A(lpal_1_9_yn), .A_N(lpal_1_9_y), .VPC(VPC), .Y(pal_2_3_y), .Y_N(pal_2_3_yn));
  drape_pal_inv_vpc pal_2_4 (.A(pal_1_4_yn), .A_N(pal_1_4_y), .VPC(VPC), .Y(pal_2_4_y), .Y_N(pal_2_4_yn));
  drape_pal_inv_vpc pal_2_5 (.A(pal_1_1_yn), .A_N(pal_1_1_y), .VPC(VPC), .Y(pal_2_5_y), .Y_N(pal_2_5_yn));
  drape_lpal_inv_vpc lpal_2_6 (.A(xor2_1_2_y), .A_N(xor2_1_2_yn), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal_2_6_y), .Y_N(lpal_2_6_yn));
  drape_lpal_xor2_vpc xor2_2_7 (.A(pal_1_8_yn), .A_N(pal_1_8_y), .B(pal_1_7_y), .B_N(pal_1_7_yn), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(xor2_2_7_y), .Y_N(xor2_2_7_yn));
  drape_pal_inv_vpc pal_2_8 (.A(pal_1_7_y), .A_N(pal_1_7_yn), .VPC(VPC), .Y(pal_2_8_y), .Y_N(pal_2_8_yn));
  drape_pal_inv_vpc pal_2_9 (.A(and2_1_6_y), .A_N(and2_1_6_yn), .VPC(VPC), .Y(pal_2_9_y), .Y_N(pal_2_9_yn));
  drape_lpal_and2_vpcb and2_3_0 (.A(xor2_2_7_y), .A_N(xor2_2_7_yn), .B(pal_2_5_yn), .B_N(pal_2_5_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(and2_3_0_y), .Y_N(and2_3_0_yn));
  drape_pal_inv_vpcb pal_3_1 (.A(pal_2_5_yn), .A_N(pal_2_5_y), .VPCB(VPCB), .Y(pal_3_1_y), .Y_N(pal_3_1_yn));
  drape_pal_inv_vpcb pal_3_2 (.A(pal_2_4_yn), .A_N(pal_2_4_y), .VPCB(VPCB), .Y(pal_3_2_y), .Y_N(pal_3_2_yn));
  drape_lpal_inv_vpcb lpal_3_3 (.A(pal_2_1_yn), .A_N(pal_2_1_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal_3_3_y), .Y_N(lpal_3_3_yn));
  drape_pal_inv_vpcb pal_3_4 (.A(lpal_2_6_y), .A_N(lpal_2_6_yn), .VPCB(VPCB), .Y(pal_3_4_y), .Y_N(pal_3_4_yn));
  drape_pal_inv_vpcb pal_3_5 (.A(pal_2_3_yn), .A_N(pal_2_3_y), .VPCB(VPCB), .Y(pal_3_5_y), .Y_N(pal_3_5_yn));
  drape_lpal_inv_vpcb lpal_3_6 (.A(pal_2_0_y), .A_N(pal_2_0_yn), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal_3_6_y), .Y_N(lpal_3_6_yn));
  drape_lpal_xor2_vpcb xor2_3_7 (.A(pal_2_8_y), .A_N(pal_2_8_yn), .B(pal_2_9_yn), .B_N(pal_2_9_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(xor2_3_7_y), .Y_N(xor2_3_7_yn));
  drape_lpal_inv_vpcb lpal_3_8 (.A(pal_2_9_y), .A_N(pal_2_9_yn), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal_3_8_y), .Y_N(lpal_3_8_yn));
  drape_lpal_inv_vpcb lpal_3_9 (.A(lpal_2_2_yn), .A_N(lpal_2_2_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal_3_9_y), .Y_N(lpal_3_9_yn));
  drape_lpal_inv_vpc lpal_4_0 (.A(pal_3_2_y), .A_N(pal_3_2_yn), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal_4_0_y), .Y_N(lpal_4_0_yn));
  drape_lpal_and2_vpc and2_4_1 (.A(pal_3_1_yn), .A_N(pal_3_1_y), .B(pal_3_5_y), .B_N(pal_3_5_yn), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(and2_4_1_y), .Y_N(and2_4_1_yn));
  drape_pal_inv_vpc pal_4_2 (.A(pal_3_5_yn), .A_N(pal_3_5_y), .VPC(VPC), .Y(pal_4_2_y), .Y_N(pal_4_2_yn));
  drape_pal_inv_vpc pal_4_3 (.A(pal_3_4_y), .A_N(pal_3_4_yn), .VPC(VPC), .Y(pal_4_3_y), .Y_N(pal_4_3_yn));
  drape_pal_inv_vpc pal_4_4 (.A(lpal_3_3_yn), .A_N(lpal_3_3_y), .VPC(VPC), .Y(pal_4_4_y), .Y_N(pal_4_4_yn));
  drape_pal_inv_vpc pal_4_5 (.A(xor2_3_7_yn), .A_N(xor2_3_7_y), .VPC(VPC), .Y(pal_4_5_y), .Y_N(pal_4_5_yn));
  drape_pal_inv_vpc pal_4_6 (.A(lpal_3_6_yn), .A_N(lpal_3_6_y), .VPC(VPC), .Y(pal_4_6_y), .Y_N(pal_4_6_yn));
  drape_pal_inv_vpc pal_4_7 (.A(lpal_3_9_yn), .A_N(lpal_3_9_y), .VPC(VPC), .Y(pal_4_7_y), .Y_N(pal_4_7_yn));
  drape_lpal_and2_vpc and2_4_8 (.A(and2_3_0_y), .A_N(and2_3_0_yn), .B(lpal_3_8_yn), .B_N(lpal_3_8_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(and2_4_8_y), .Y_N(and2_4_8_yn));
  drape_lpal_and2_vpc and2_4_9 (.A(lpal_3_8_y), .A_N(lpal_3_8_yn), .B(pal_3_2_y), .B_N(pal_3_2_yn), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(and2_4_9_y), .Y_N(and2_4_9_yn));
  drape_lpal_xor2_vpcb xor2_5_0 (.A(pal_4_3_yn), .A_N(pal_4_3_y), .B(pal_4_7_y), .B_N(pal_4_7_yn), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(xor2_5_0_y), .Y_N(xor2_5_0_yn));
  drape_pal_inv_vpcb pal_5_1 (.A(pal_4_7_y), .A_N(pal_4_7_yn), .VPCB(VPCB), .Y(pal_5_1_y), .Y_N(pal_5_1_yn));
  drape_lpal_inv_vpcb lpal_5_2 (.A(and2_4_8_yn), .A_N(and2_4_8_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal_5_2_y), .Y_N(lpal_5_2_yn));
  drape_pal_inv_vpcb pal_5_3 (.A(pal_4_5_yn), .A_N(pal_4_5_y), .VPCB(VPCB), .Y(pal_5_3_y), .Y_N(pal_5_3_yn));
  drape_lpal_inv_vpcb lpal_5_4 (.A(pal_4_2_y), .A_N(pal_4_2_yn), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal_5_4_y), .Y_N(lpal_5_4_yn));
  drape_lpal_inv_vpcb lpal_5_5 (.A(pal_4_6_yn), .A_N(pal_4_6_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal_5_5_y), .Y_N(lpal_5_5_yn));
  drape_pal_inv_vpcb pal_5_6 (.A(pal_4_4_yn), .A_N(pal_4_4_y), .VPCB(VPCB), .Y(pal_5_6_y), .Y_N(pal_5_6_yn));
  drape_pal_inv_vpcb pal_5_7 (.A(lpal_4_0_yn), .A_N(lpal_4_0_y), .VPCB(VPCB), .Y(pal_5_7_y), .Y_N(pal_5_7_yn));
  drape_pal_inv_vpcb pal_5_8 (.A(and2_4_1_y), .A_N(and2_4_1_yn), .VPCB(VPCB), .Y(pal_5_8_y), .Y_N(pal_5_8_yn));
  drape_lpal_inv_vpcb lpal_5_9 (.A(and2_4_9_y), .A_N(and2_4_9_yn), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal_5_9_y), .Y_N(lpal_5_9_yn));
  drape_pal_inv_vpc pal_6_0 (.A(lpal_5_9_y), .A_N(lpal_5_9_yn), .VPC(VPC), .Y(pal_6_0_y), .Y_N(pal_6_0_yn));
  drape_lpal_and2_vpc and2_6_1 (.A(pal_5_1_yn), .A_N(pal_5_1_y), .B(lpal_5_2_yn), .B_N(lpal_5_2_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(and2_6_1_y), .Y_N(and2_6_1_yn));
  drape_pal_inv_vpc pal_6_2 (.A(lpal_5_2_y), .A_N(lpal_5_2_yn), .VPC(VPC), .Y(pal_6_2_y), .Y_N(pal_6_2_yn));
  drape_lpal_and2_vpc and2_6_3 (.A(lpal_5_4_yn), .A_N(lpal_5_4_y), .B(pal_5_3_yn), .B_N(pal_5_3_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(and2_6_3_y), .Y_N(and2_6_3_yn));
  drape_pal_inv_vpc pal_6_4 (.A(pal_5_3_y), .A_N(pal_5_3_yn), .VPC(VPC), .Y(pal_6_4_y), .Y_N(pal_6_4_yn));
  drape_lpal_xor2_vpc xor2_6_5 (.A(pal_5_6_yn), .A_N(pal_5_6_y), .B(lpal_5_5_yn), .B_N(lpal_5_5_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(xor2_6_5_y), .Y_N(xor2_6_5_yn));
  drape_lpal_inv_vpc lpal_6_6 (.A(lpal_5_5_y), .A_N(lpal_5_5_yn), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal_6_6_y), .Y_N(lpal_6_6_yn));
  drape_pal_inv_vpc pal_6_7 (.A(xor2_5_0_yn), .A_N(xor2_5_0_y), .VPC(VPC), .Y(pal_6_7_y), .Y_N(pal_6_7_yn));
  drape_pal_inv_vpc pal_6_8 (.A(pal_5_8_yn), .A_N(pal_5_8_y), .VPC(VPC), .Y(pal_6_8_y), .Y_N(pal_6_8_yn));
  drape_pal_inv_vpc pal_6_9 (.A(pal_5_7_yn), .A_N(pal_5_7_y), .VPC(VPC), .Y(pal_6_9_y), .Y_N(pal_6_9_yn));
  drape_lpal_inv_vpcb lpal_7_0 (.A(pal_6_8_yn), .A_N(pal_6_8_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal_7_0_y), .Y_N(lpal_7_0_yn));
  drape_pal_inv_vpcb pal_7_1 (.A(pal_6_4_y), .A_N(pal_6_4_yn), .VPCB(VPCB), .Y(pal_7_1_y), .Y_N(pal_7_1_yn));
  drape_pal_inv_vpcb pal_7_2 (.A(xor2_6_5_yn), .A_N(xor2_6_5_y), .VPCB(VPCB), .Y(pal_7_2_y), .Y_N(pal_7_2_yn));
  drape_lpal_inv_vpcb lpal_7_3 (.A(lpal_6_6_y), .A_N(lpal_6_6_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal_7_3_y), .Y_N(lpal_7_3_yn));
  drape_pal_inv_vpcb pal_7_4 (.A(pal_6_2_y), .A_N(pal_6_2_yn), .VPCB(VPCB), .Y(pal_7_4_y), .Y_N(pal_7_4_yn));
  drape_pal_inv_vpcb pal_7_5 (.A(and2_6_3_y), .A_N(and2_6_3_yn), .VPCB(VPCB), .Y(pal_7_5_y), .Y_N(pal_7_5_yn));
  drape_pal_inv_vpcb pal_7_6 (.A(pal_6_9_y), .A_N(pal_6_9_yn), .VPCB(VPCB), .Y(pal_7_6_y), .Y_N(pal_7_6_yn));
  drape_lpal_and2_vpcb and2_7_7 (.A(pal_6_7_yn), .A_N(pal_6_7_y), .B(pal_6_0_yn), .B_N(pal_6_0_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(and2_7_7_y), .Y_N(and2_7_7_yn));
  drape_pal_inv_vpcb pal_7_8 (.A(pal_6_0_yn), .A_N(pal_6_0_y), .VPCB(VPCB), .Y(pal_7_8_y), .Y_N(pal_7_8_yn));
  drape_pal_inv_vpcb pal_7_9 (.A(and2_6_1_yn), .A_N(and2_6_1_y), .VPCB(VPCB), .Y(pal_7_9_y), .Y_N(pal_7_9_yn));
  drape_pal_inv_vpc pal_8_0 (.A(pal_7_6_y), .A_N(pal_7_6_yn), .VPC(VPC), .Y(pal_8_0_y), .Y_N(pal_8_0_yn));
  drape_pal_inv_vpc pal_8_1 (.A(pal_7_8_y), .A_N(pal_7_8_yn), .VPC(VPC), .Y(pal_8_1_y), .Y_N(pal_8_1_yn));
  drape_lpal_inv_vpc lpal_8_2 (.A(pal_7_5_yn), .A_N(pal_7_5_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_8_2_y), .Y_N(lpal_8_2_yn));
  drape_pal_inv_vpc pal_8_3 (.A(lpal_7_3_yn), .A_N(lpal_7_3_y), .VPC(VPC), .Y(pal_8_3_y), .Y_N(pal_8_3_yn));
  drape_lpal_inv_vpc lpal_8_4 (.A(and2_7_7_y), .A_N(and2_7_7_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_8_4_y), .Y_N(lpal_8_4_yn));
  drape_lpal_inv_vpc lpal_8_5 (.A(pal_7_4_yn), .A_N(pal_7_4_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_8_5_y), .Y_N(lpal_8_5_yn));
  drape_lpal_inv_vpc lpal_8_6 (.A(lpal_7_0_y), .A_N(lpal_7_0_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_8_6_y), .Y_N(lpal_8_6_yn));
  drape_lpal_inv_vpc lpal_8_7 (.A(pal_7_9_yn), .A_N(pal_7_9_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_8_7_y), .Y_N(lpal_8_7_yn));
  drape_pal_inv_vpc pal_8_8 (.A(pal_7_1_yn), .A_N(pal_7_1_y), .VPC(VPC), .Y(pal_8_8_y), .Y_N(pal_8_8_yn));
  drape_lpal_xor2_vpc xor2_8_9 (.A(pal_7_2_yn), .A_N(pal_7_2_y), .B(pal_7_6_y), .B_N(pal_7_6_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(xor2_8_9_y), .Y_N(xor2_8_9_yn));
  drape_lpal_and2_vpcb and2_9_0 (.A(lpal_8_5_yn), .A_N(lpal_8_5_y), .B(lpal_8_6_yn), .B_N(lpal_8_6_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(and2_9_0_y), .Y_N(and2_9_0_yn));
  drape_lpal_xor2_vpcb xor2_9_1 (.A(lpal_8_6_y), .A_N(lpal_8_6_yn), .B(pal_8_0_yn), .B_N(pal_8_0_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(xor2_9_1_y), .Y_N(xor2_9_1_yn));
  drape_pal_inv_vpcb pal_9_2 (.A(pal_8_0_yn), .A_N(pal_8_0_y), .VPCB(VPCB), .Y(pal_9_2_y), .Y_N(pal_9_2_yn));
  drape_pal_inv_vpcb pal_9_3 (.A(lpal_8_7_yn), .A_N(lpal_8_7_y), .VPCB(VPCB), .Y(pal_9_3_y), .Y_N(pal_9_3_yn));
  drape_pal_inv_vpcb pal_9_4 (.A(xor2_8_9_yn), .A_N(xor2_8_9_y), .VPCB(VPCB), .Y(pal_9_4_y), .Y_N(pal_9_4_yn));
  drape_pal_inv_vpcb pal_9_5 (.A(lpal_8_4_yn), .A_N(lpal_8_4_y), .VPCB(VPCB), .Y(pal_9_5_y), .Y_N(pal_9_5_yn));
  drape_pal_inv_vpcb pal_9_6 (.A(pal_8_1_y), .A_N(pal_8_1_yn), .VPCB(VPCB), .Y(pal_9_6_y), .Y_N(pal_9_6_yn));
  drape_lpal_inv_vpcb lpal_9_7 (.A(pal_8_3_yn), .A_N(pal_8_3_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal_9_7_y), .Y_N(lpal_9_7_yn));
  drape_pal_inv_vpcb pal_9_8 (.A(pal_8_8_y), .A_N(pal_8_8_yn), .VPCB(VPCB), .Y(pal_9_8_y), .Y_N(pal_9_8_yn));
  drape_lpal_inv_vpcb lpal_9_9 (.A(lpal_8_2_y), .A_N(lpal_8_2_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal_9_9_y), .Y_N(lpal_9_9_yn));
  drape_lpal_inv_vpc lpal_10_0 (.A(lpal_9_9_y), .A_N(lpal_9_9_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_10_0_y), .Y_N(lpal_10_0_yn));
  drape_pal_inv_vpc pal_10_1 (.A(lpal_9_7_yn), .A_N(lpal_9_7_y), .VPC(VPC), .Y(pal_10_1_y), .Y_N(pal_10_1_yn));
  drape_lpal_inv_vpc lpal_10_2 (.A(pal_9_2_yn), .A_N(pal_9_2_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_10_2_y), .Y_N(lpal_10_2_yn));
  drape_lpal_xor2_vpc xor2_10_3 (.A(pal_9_3_y), .A_N(pal_9_3_yn), .B(pal_9_8_yn), .B_N(pal_9_8_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(xor2_10_3_y), .Y_N(xor2_10_3_yn));
  drape_pal_inv_vpc pal_10_4 (.A(pal_9_8_yn), .A_N(pal_9_8_y), .VPC(VPC), .Y(pal_10_4_y), .Y_N(pal_10_4_yn));
  drape_pal_inv_vpc pal_10_5 (.A(pal_9_6_yn), .A_N(pal_9_6_y), .VPC(VPC), .Y(pal_10_5_y), .Y_N(pal_10_5_yn));
  drape_pal_inv_vpc pal_10_6 (.A(pal_9_4_y), .A_N(pal_9_4_yn), .VPC(VPC), .Y(pal_10_6_y), .Y_N(pal_10_6_yn));
  drape_pal_inv_vpc pal_10_7 (.A(xor2_9_1_yn), .A_N(xor2_9_1_y), .VPC(VPC), .Y(pal_10_7_y), .Y_N(pal_10_7_yn));
  drape_lpal_xor2_vpc xor2_10_8 (.A(and2_9_0_yn), .A_N(and2_9_0_y), .B(pal_9_5_y), .B_N(pal_9_5_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(xor2_10_8_y), .Y_N(xor2_10_8_yn));
  drape_lpal_inv_vpc lpal_10_9 (.A(pal_9_5_y), .A_N(pal_9_5_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_10_9_y), .Y_N(lpal_10_9_yn));
  drape_pal_inv_vpcb pal_11_0 (.A(lpal_10_2_y), .A_N(lpal_10_2_yn), .VPCB(VPCB), .Y(pal_11_0_y), .Y_N(pal_11_0_yn));
  drape_lpal_inv_vpcb lpal_11_1 (.A(pal_10_7_yn), .A_N(pal_10_7_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal_11_1_y), .Y_N(lpal_11_1_yn));
  drape_lpal_inv_vpcb lpal_11_2 (.A(lpal_10_9_y), .A_N(lpal_10_9_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal_11_2_y), .Y_N(lpal_11_2_yn));
  drape_lpal_and2_vpcb and2_11_3 (.A(pal_10_6_yn), .A_N(pal_10_6_y), .B(pal_10_5_y), .B_N(pal_10_5_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(and2_11_3_y), .Y_N(and2_11_3_yn));
  drape_pal_inv_vpcb pal_11_4 (.A(pal_10_5_y), .A_N(pal_10_5_yn), .VPCB(VPCB), .Y(pal_11_4_y), .Y_N(pal_11_4_yn));
  drape_pal_inv_vpcb pal_11_5 (.A(xor2_10_3_y), .A_N(xor2_10_3_yn), .VPCB(VPCB), .Y(pal_11_5_y), .Y_N(pal_11_5_yn));
  drape_pal_inv_vpcb pal_11_6 (.A(pal_10_1_yn), .A_N(pal_10_1_y), .VPCB(VPCB), .Y(pal_11_6_y), .Y_N(pal_11_6_yn));
  drape_lpal_inv_vpcb lpal_11_7 (.A(pal_10_4_yn), .A_N(pal_10_4_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal_11_7_y), .Y_N(lpal_11_7_yn));
  drape_pal_inv_vpcb pal_11_8 (.A(lpal_10_0_y), .A_N(lpal_10_0_yn), .VPCB(VPCB), .Y(pal_11_8_y), .Y_N(pal_11_8_yn));
  drape_lpal_xor2_vpcb xor2_11_9 (.A(xor2_10_8_y), .A_N(xor2_10_8_yn), .B(lpal_10_2_y), .B_N(lpal_10_2_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(xor2_11_9_y), .Y_N(xor2_11_9_yn));
  drape_pal_inv_vpc pal_12_0 (.A(and2_11_3_y), .A_N(and2_11_3_yn), .VPC(VPC), .Y(pal_12_0_y), .Y_N(pal_12_0_yn));
  drape_pal_inv_vpc pal_12_1 (.A(pal_11_0_yn), .A_N(pal_11_0_y), .VPC(VPC), .Y(pal_12_1_y), .Y_N(pal_12_1_yn));
  drape_lpal_inv_vpc lpal_12_2 (.A(pal_11_8_yn), .A_N(pal_11_8_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_12_2_y), .Y_N(lpal_12_2_yn));
  drape_lpal_inv_vpc lpal_12_3 (.A(pal_11_4_y), .A_N(pal_11_4_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_12_3_y), .Y_N(lpal_12_3_yn));
  drape_lpal_inv_vpc lpal_12_4 (.A(pal_11_6_y), .A_N(pal_11_6_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_12_4_y), .Y_N(lpal_12_4_yn));
  drape_pal_inv_vpc pal_12_5 (.A(lpal_11_1_yn), .A_N(lpal_11_1_y), .VPC(VPC), .Y(pal_12_5_y), .Y_N(pal_12_5_yn));
  drape_pal_inv_vpc pal_12_6 (.A(xor2_11_9_yn), .A_N(xor2_11_9_y), .VPC(VPC), .Y(pal_12_6_y), .Y_N(pal_12_6_yn));
  drape_lpal_inv_vpc lpal_12_7 (.A(lpal_11_2_yn), .A_N(lpal_11_2_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_12_7_y), .Y_N(lpal_12_7_yn));
  drape_lpal_inv_vpc lpal_12_8 (.A(pal_11_5_yn), .A_N(pal_11_5_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal_12_8_y), .Y_N(lpal_12_8_yn));
  drape_pal_inv_vpc pal_12_9 (.A(lpal_11_7_yn), .A_N(lpal_11_7_y), .VPC(VPC), .Y(pal_12_9_y), .Y_N(pal_12_9_yn));
  drape_pal_inv_vpcb pal_13_0 (.A(lpal_12_3_y), .A_N(lpal_12_3_yn), .VPCB(VPCB), .Y(pal_13_0_y), .Y_N(pal_13_0_yn));
  drape_pal_inv_vpcb pal_13_1 (.A(pal_12_9_y), .A_N(pal_12_9_yn), .VPCB(VPCB), .Y(pal_13_1_y), .Y_N(pal_13_1_yn));
  drape_pal_inv_vpcb pal_13_2 (.A(pal_12_5_y), .A_N(pal_12_5_yn), .VPCB(VPCB), .Y(pal_13_2_y), .Y_N(pal_13_2_yn));
  drape_pal_inv_vpcb pal_13_3 (.A(lpal_12_4_yn), .A_N(lpal_12_4_y), .VPCB(VPCB), .Y(pal_13_3_y), .Y_N(pal_13_3_yn));
  drape_lpal_inv_vpcb lpal_13_4 (.A(lpal_12_8_y), .A_N(lpal_12_8_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal_13_4_y), .Y_N(lpal_13_4_yn));
  drape_lpal_inv_vpcb lpal_13_5 (.A(pal_12_1_yn), .A_N(pal_12_1_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal_13_5_y), .Y_N(lpal_13_5_yn));
  drape_pal_inv_vpcb pal_13_6 (.A(lpal_12_7_yn), .A_N(lpal_12_7_y), .VPCB(VPCB), .Y(pal_13_6_y), .Y_N(pal_13_6_yn));
  drape_pal_inv_vpcb pal_13_7 (.A(pal_12_0_yn), .A_N(pal_12_0_y), .VPCB(VPCB), .Y(pal_13_7_y), .Y_N(pal_13_7_yn));
  drape_pal_inv_vpcb pal_13_8 (.A(lpal_12_2_y), .A_N(lpal_12_2_yn), .VPCB(VPCB), .Y(pal_13_8_y), .Y_N(pal_13_8_yn));
  drape_pal_inv_vpcb pal_13_9 (.A(pal_12_6_y), .A_N(pal_12_6_yn), .VPCB(VPCB), .Y(pal_13_9_y), .Y_N(pal_13_9_yn));
  drape_inv_1 inv0_0 (.A(b0), .Y(c0_0));
  drape_inv_1 inv0_1 (.A(c0_0), .Y(c0_1));
  drape_inv_1 inv0_2 (.A(c0_1), .Y(c0_2));
  drape_inv_1 inv0_3 (.A(c0_2), .Y(c0_3));
  drape_inv_1 inv1_0 (.A(b1), .Y(c1_0));
  drape_inv_1 inv1_1 (.A(c1_0), .Y(c1_1));
  drape_inv_1 inv1_2 (.A(c1_1), .Y(c1_2));
  drape_inv_1 inv2_0 (.A(b2), .Y(c2_0));
  drape_inv_1 inv2_1 (.A(c2_0), .Y(c2_1));
  drape_inv_1 inv2_2 (.A(c2_1), .Y(c2_2));
  drape_inv_1 inv2_3 (.A(c2_2), .Y(c2_3));
  drape_inv_1 inv2_4 (.A(c2_3), .Y(c2_4));
  drape_inv_1 inv2_5 (.A(c2_4), .Y(c2_5));
  drape_inv_1 inv2_6 (.A(c2_5), .Y(c2_6));
  drape_inv_1 inv2_7 (.A(c2_6), .Y(c2_7));
  drape_inv_1 inv3_0 (.A(b3), .Y(c3_0));
  drape_inv_1 inv3_1 (.A(c3_0), .Y(c3_1));
  drape_inv_1 inv3_2 (.A(c3_1), .Y(c3_2));
  drape_inv_1 inv3_3 (.A(c3_2), .Y(c3_3));
  drape_inv_1 inv3_4 (.A(c3_3), .Y(c3_4));
  drape_inv_1 inv4_0 (.A(b4), .Y(c4_0));
  drape_inv_1 inv4_1 (.A(c4_0), .Y(c4_1));
  drape_inv_1 inv4_2 (.A(c4_1), .Y(c4_2));
  drape_inv_1 inv4_3 (.A(c4_2), .Y(c4_3));
  drape_inv_1 inv4_4 (.A(c4_3), .Y(c4_4));
  drape_inv_1 inv4_5 (.A(c4_4), .Y(c4_5));
  drape_inv_1 inv5_0 (.A(b5), .Y(c5_0));
  drape_inv_1 inv5_1 (.A(c5_0), .Y(c5_1));
  drape_inv_1 inv5_2 (.A(c5_1), .Y(c5_2));
  drape_inv_1 inv5_3 (.A(c5_2), .Y(c5_3));
  drape_inv_1 inv5_4 (.A(c5_3), .Y(c5_4));
  drape_inv_1 inv5_5 (.A(c5_4), .Y(c5_5));
  drape_inv_1 inv6_0 (.A(b6), .Y(c6_0));
  drape_inv_1 inv6_1 (.A(c6_0), .Y(c6_1));
  drape_inv_1 inv6_2 (.A(c6_1), .Y(c6_2));
  drape_inv_1 inv6_3 (.A(c6_2), .Y(c6_3));
  drape_inv_1 inv7_0 (.A(b7), .Y(c7_0));
  drape_inv_1 inv7_1 (.A(c7_0), .Y(c7_1));
  drape_inv_1 inv7_2 (.A(c7_1), .Y(c7_2));
  drape_inv_1 inv7_3 (.A(c7_2), .Y(c7_3));
  drape_inv_1 inv7_4 (.A(c7_3), .Y(c7_4));
  drape_inv_1 inv7_5 (.A(c7_4), .Y(c7_5));
  drape_inv_1 inv8_0 (.A(b8), .Y(c8_0));
  drape_inv_1 inv8_1 (.A(c8_0), .Y(c8_1));
  drape_inv_1 inv8_2 (.A(c8_1), .Y(c8_2));
  drape_inv_1 inv9_0 (.A(b9), .Y(c9_0));
  drape_inv_1 inv9_1 (.A(c9_0), .Y(c9_1));
  drape_inv_1 inv9_2 (.A(c9_1), .Y(c9_2));
  drape_inv_1 inv9_3 (.A(c9_2), .Y(c9_3));
  drape_inv_1 inv9_4 (.A(c9_3), .Y(c9_4));

endmodule
