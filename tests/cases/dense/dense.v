// Dense block, written by tests/cases/dense/make_dense.py --seed 21 --pal 100 --lpal 50 --inv 50 --levels 14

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
  input  in10,
  input  in10_n,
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
  input  b10,
  output lpal9_9_y,
  output lpal9_9_yn,
  output lpal13_0_y,
  output lpal13_0_yn,
  output lpal13_1_y,
  output lpal13_1_yn,
  output pal13_2_y,
  output pal13_2_yn,
  output lpal13_3_y,
  output lpal13_3_yn,
  output pal13_4_y,
  output pal13_4_yn,
  output lpal13_5_y,
  output lpal13_5_yn,
  output lpal13_6_y,
  output lpal13_6_yn,
  output pal13_7_y,
  output pal13_7_yn,
  output pal13_8_y,
  output pal13_8_yn,
  output lpal13_9_y,
  output lpal13_9_yn,
  output c0_2,
  output c1_4,
  output c2_5,
  output c3_3,
  output c4_5,
  output c5_7,
  output c6_4,
  output c7_2,
  output c8_4,
  output c9_3,
  output c10_0
);

  wire lpal0_0_y;
  wire lpal0_0_yn;
  wire pal0_1_y;
  wire pal0_1_yn;
  wire pal0_2_y;
  wire pal0_2_yn;
  wire pal0_3_y;
  wire pal0_3_yn;
  wire lpal0_4_y;
  wire lpal0_4_yn;
  wire pal0_5_y;
  wire pal0_5_yn;
  wire pal0_6_y;
  wire pal0_6_yn;
  wire lpal0_7_y;
  wire lpal0_7_yn;
  wire pal0_8_y;
  wire pal0_8_yn;
  wire pal0_9_y;
  wire pal0_9_yn;
  wire lpal0_10_y;
  wire lpal0_10_yn;
  wire pal1_0_y;
  wire pal1_0_yn;
  wire pal1_1_y;
  wire pal1_1_yn;
  wire lpal1_2_y;
  wire lpal1_2_yn;
  wire pal1_3_y;
  wire pal1_3_yn;
  wire pal1_4_y;
  wire pal1_4_yn;
  wire pal1_5_y;
  wire pal1_5_yn;
  wire pal1_6_y;
  wire pal1_6_yn;
  wire pal1_7_y;
  wire pal1_7_yn;
  wire lpal1_8_y;
  wire lpal1_8_yn;
  wire pal1_9_y;
  wire pal1_9_yn;
  wire pal1_10_y;
  wire pal1_10_yn;
  wire pal2_0_y;
  wire pal2_0_yn;
  wire pal2_1_y;
  wire pal2_1_yn;
  wire lpal2_2_y;
  wire lpal2_2_yn;
  wire lpal2_3_y;
  wire lpal2_3_yn;
  wire pal2_4_y;
  wire pal2_4_yn;
  wire pal2_5_y;
  wire pal2_5_yn;
  wire lpal2_6_y;
  wire lpal2_6_yn;
  wire pal2_7_y;
  wire pal2_7_yn;
  wire pal2_8_y;
  wire pal2_8_yn;
  wire pal2_9_y;
  wire pal2_9_yn;
  wire pal2_10_y;
  wire pal2_10_yn;
  wire pal3_0_y;
  wire pal3_0_yn;
  wire pal3_1_y;
  wire pal3_1_yn;
  wire lpal3_2_y;
  wire lpal3_2_yn;
  wire pal3_3_y;
  wire pal3_3_yn;
  wire pal3_4_y;
  wire pal3_4_yn;
  wire lpal3_5_y;
  wire lpal3_5_yn;
  wire pal3_6_y;
  wire pal3_6_yn;
  wire lpal3_7_y;
  wire lpal3_7_yn;
  wire pal3_8_y;
  wire pal3_8_yn;
  wire pal3_9_y;
  wire pal3_9_yn;
  wire lpal3_10_y;
  wire lpal3_10_yn;
  wire pal4_0_y;
  wire pal4_0_yn;
  wire pal4_1_y;
  wire pal4_1_yn;
  wire pal4_2_y;
  wire pal4_2_yn;
  wire pal4_3_y;
  wire pal4_3_yn;
  wire pal4_4_y;
  wire pal4_4_yn;
  wire lpal4_5_y;
  wire lpal4_5_yn;
  wire lpal4_6_y;
  wire lpal4_6_yn;
  wire pal4_7_y;
  wire pal4_7_yn;
  wire lpal4_8_y;
  wire lpal4_8_yn;
  wire lpal4_9_y;
  wire lpal4_9_yn;
  wire lpal4_10_y;
  wire lpal4_10_yn;
  wire pal5_0_y;
  wire pal5_0_yn;
  wire pal5_1_y;
  wire pal5_1_yn;
  wire lpal5_2_y;
  wire lpal5_2_yn;
  wire pal5_3_y;
  wire pal5_3_yn;
  wire pal5_4_y;
  wire pal5_4_yn;
  wire lpal5_5_y;
  wire lpal5_5_yn;
  wire pal5_6_y;
  wire pal5_6_yn;
  wire pal5_7_y;
  wire pal5_7_yn;
  wire lpal5_8_y;
  wire lpal5_8_yn;
  wire pal5_9_y;
  wire pal5_9_yn;
  wire pal5_10_y;
  wire pal5_10_yn;
  wire pal6_0_y;
  wire pal6_0_yn;
  wire pal6_1_y;
  wire pal6_1_yn;
  wire pal6_2_y;
  wire pal6_2_yn;
  wire pal6_3_y;
  wire pal6_3_yn;
  wire pal6_4_y;
  wire pal6_4_yn;
  wire pal6_5_y;
  wire pal6_5_yn;
  wire pal6_6_y;
  wire pal6_6_yn;
  wire lpal6_7_y;
  wire lpal6_7_yn;
  wire pal6_8_y;
  wire pal6_8_yn;
  wire pal6_9_y;
  wire pal6_9_yn;
  wire lpal6_10_y;
  wire lpal6_10_yn;
  wire pal7_0_y;
  wire pal7_0_yn;
  wire pal7_1_y;
  wire pal7_1_yn;
  wire lpal7_2_y;
  wire lpal7_2_yn;
  wire lpal7_3_y;
  wire lpal7_3_yn;
  wire pal7_4_y;
  wire pal7_4_yn;
  wire pal7_5_y;
  wire pal7_5_yn;
  wire lpal7_6_y;
  wire lpal7_6_yn;
  wire pal7_7_y;
  wire pal7_7_yn;
  wire pal7_8_y;
  wire pal7_8_yn;
  wire pal7_9_y;
  wire pal7_9_yn;
  wire pal7_10_y;
  wire pal7_10_yn;
  wire pal8_0_y;
  wire pal8_0_yn;
  wire pal8_1_y;
  wire pal8_1_yn;
  wire pal8_2_y;
  wire pal8_2_yn;
  wire pal8_3_y;
  wire pal8_3_yn;
  wire pal8_4_y;
  wire pal8_4_yn;
  wire lpal8_5_y;
  wire lpal8_5_yn;
  wire pal8_6_y;
  wire pal8_6_yn;
  wire pal8_7_y;
  wire pal8_7_yn;
  wire lpal8_8_y;
  wire lpal8_8_yn;
  wire lpal8_9_y;
  wire lpal8_9_yn;
  wire pal8_10_y;
  wire pal8_10_yn;
  wire lpal9_0_y;
  wire lpal9_0_yn;
  wire pal9_1_y;
  wire pal9_1_yn;
  wire lpal9_2_y;
  wire lpal9_2_yn;
  wire pal9_3_y;
  wire pal9_3_yn;
  wire pal9_4_y;
  wire pal9_4_yn;
  wire pal9_5_y;
  wire pal9_5_yn;
  wire lpal9_6_y;
  wire lpal9_6_yn;
  wire pal9_7_y;
  wire pal9_7_yn;
  wire lpal9_8_y;
  wire lpal9_8_yn;
  wire pal9_10_y;
  wire pal9_10_yn;
  wire lpal10_0_y;
  wire lpal10_0_yn;
  wire pal10_1_y;
  wire pal10_1_yn;
  wire pal10_2_y;
  wire pal10_2_yn;
  wire pal10_3_y;
  wire pal10_3_yn;
  wire pal10_4_y;
  wire pal10_4_yn;
  wire pal10_5_y;
  wire pal10_5_yn;
  wire pal10_6_y;
  wire pal10_6_yn;
  wire pal10_7_y;
  wire pal10_7_yn;
  wire lpal10_8_y;
  wire lpal10_8_yn;
  wire lpal10_9_y;
  wire lpal10_9_yn;
  wire pal11_0_y;
  wire pal11_0_yn;
  wire lpal11_1_y;
  wire lpal11_1_yn;
  wire lpal11_2_y;
  wire lpal11_2_yn;
  wire pal11_3_y;
  wire pal11_3_yn;
  wire pal11_4_y;
  wire pal11_4_yn;
  wire pal11_5_y;
  wire pal11_5_yn;
  wire pal11_6_y;
  wire pal11_6_yn;
  wire pal11_7_y;
  wire pal11_7_yn;
  wire pal11_8_y;
  wire pal11_8_yn;
  wire pal11_9_y;
  wire pal11_9_yn;
  wire lpal12_0_y;
  wire lpal12_0_yn;
  wire pal12_1_y;
  wire pal12_1_yn;
  wire lpal12_2_y;
  wire lpal12_2_yn;
  wire lpal12_3_y;
  wire lpal12_3_yn;
  wire pal12_4_y;
  wire pal12_4_yn;
  wire pal12_5_y;
  wire pal12_5_yn;
  wire pal12_6_y;
  wire pal12_6_yn;
  wire lpal12_7_y;
  wire lpal12_7_yn;
  wire lpal12_8_y;
  wire lpal12_8_yn;
  wire pal12_9_y;
  wire pal12_9_yn;
  wire c0_0;
  wire c0_1;
  wire c1_0;
  wire c1_1;
  wire c1_2;
  wire c1_3;
  wire c2_0;
  wire c2_1;
  wire c2_2;
  wire c2_3;
  wire c2_4;
  wire c3_0;
  wire c3_1;
  wire c3_2;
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
  wire c5_5;
  wire c5_6;
  wire c6_0;
  wire c6_1;
  wire c6_2;
  wire c6_3;
  wire c7_0;
  wire c7_1;
  wire c8_0;
  wire c8_1;
  wire c8_2;
  wire c8_3;
  wire c9_0;
  wire c9_1;
  wire c9_2;

  drape_lpal_inv_vpc lpal0_0 (.A(in0), .A_N(in0_n), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal0_0_y), .Y_N(lpal0_0_yn));
  drape_pal_inv_vpc pal0_1 (.A(in1), .A_N(in1_n), .VPC(VPC), .Y(pal0_1_y), .Y_N(pal0_1_yn));
  drape_pal_inv_vpc pal0_2 (.A(in2), .A_N(in2_n), .VPC(VPC), .Y(pal0_2_y), .Y_N(pal0_2_yn));
  drape_pal_inv_vpc pal0_3 (.A(in3), .A_N(in3_n), .VPC(VPC), .Y(pal0_3_y), .Y_N(pal0_3_yn));
  drape_lpal_inv_vpc lpal0_4 (.A(in4), .A_N(in4_n), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal0_4_y), .Y_N(lpal0_4_yn));
  drape_pal_inv_vpc pal0_5 (.A(in5), .A_N(in5_n), .VPC(VPC), .Y(pal0_5_y), .Y_N(pal0_5_yn));
  drape_pal_inv_vpc pal0_6 (.A(in6), .A_N(in6_n), .VPC(VPC), .Y(pal0_6_y), .Y_N(pal0_6_yn));
  drape_lpal_inv_vpc lpal0_7 (.A(in7), .A_N(in7_n), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal0_7_y), .Y_N(lpal0_7_yn));
  drape_pal_inv_vpc pal0_8 (.A(in8), .A_N(in8_n), .VPC(VPC), .Y(pal0_8_y), .Y_N(pal0_8_yn));
  drape_pal_inv_vpc pal0_9 (.A(in9), .A_N(in9_n), .VPC(VPC), .Y(pal0_9_y), .Y_N(pal0_9_yn));
  drape_lpal_inv_vpc lpal0_10 (.A(in10), .A_N(in10_n), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal0_10_y), .Y_N(lpal0_10_yn));
  drape_pal_inv_vpcb pal1_0 (.A(pal0_8_yn), .A_N(pal0_8_y), .VPCB(VPCB), .Y(pal1_0_y), .Y_N(pal1_0_yn));
  drape_pal_inv_vpcb pal1_1 (.A(pal0_1_y), .A_N(pal0_1_yn), .VPCB(VPCB), .Y(pal1_1_y), .Y_N(pal1_1_yn));
  drape_lpal_inv_vpcb lpal1_2 (.A(lpal0_0_yn), .A_N(lpal0_0_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal1_2_y), .Y_N(lpal1_2_yn));
  drape_pal_inv_vpcb pal1_3 (.A(pal0_9_yn), .A_N(pal0_9_y), .VPCB(VPCB), .Y(pal1_3_y), .Y_N(pal1_3_yn));
  drape_pal_inv_vpcb pal1_4 (.A(lpal0_7_y), .A_N(lpal0_7_yn), .VPCB(VPCB), .Y(pal1_4_y), .Y_N(pal1_4_yn));
  drape_pal_inv_vpcb pal1_5 (.A(lpal0_4_yn), .A_N(lpal0_4_y), .VPCB(VPCB), .Y(pal1_5_y), .Y_N(pal1_5_yn));
  drape_pal_inv_vpcb pal1_6 (.A(pal0_3_yn), .A_N(pal0_3_y), .VPCB(VPCB), .Y(pal1_6_y), .Y_N(pal1_6_yn));
  drape_pal_inv_vpcb pal1_7 (.A(pal0_6_yn), .A_N(pal0_6_y), .VPCB(VPCB), .Y(pal1_7_y), .Y_N(pal1_7_yn));
  drape_lpal_inv_vpcb lpal1_8 (.A(lpal0_10_y), .A_N(lpal0_10_yn), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal1_8_y), .Y_N(lpal1_8_yn));
  drape_pal_inv_vpcb pal1_9 (.A(pal0_2_yn), .A_N(pal0_2_y), .VPCB(VPCB), .Y(pal1_9_y), .Y_N(pal1_9_yn));
  drape_pal_inv_vpcb pal1_10 (.A(pal0_5_y), .A_N(pal0_5_yn), .VPCB(VPCB), .Y(pal1_10_y), .Y_N(pal1_10_yn));
  drape_pal_inv_vpc pal2_0 (.A(pal1_6_y), .A_N(pal1_6_yn), .VPC(VPC), .Y(pal2_0_y), .Y_N(pal2_0_yn));
  drape_pal_inv_vpc pal2_1 (.A(pal1_4_yn), .A_N(pal1_4_y), .VPC(VPC), .Y(pal2_1_y), .Y_N(pal2_1_yn));
  drape_lpal_inv_vpc lpal2_2 (.A(lpal1_8_yn), .A_N(lpal1_8_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal2_2_y), .Y_N(lpal2_2_yn));
  drape_lpal_inv_vpc lpal2_3 (.A(pal1_5_yn), .A_N(pal1_5_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal2_3_y), .Y_N(lpal2_3_yn));
  drape_pal_inv_vpc pal2_4 (.A(pal1_7_yn), .A_N(pal1_7_y), .VPC(VPC), .Y(pal2_4_y), .Y_N(pal2_4_yn));
  drape_pal_inv_vpc pal2_5 (.A(pal1_0_y), .A_N(pal1_0_yn), .VPC(VPC), .Y(pal2_5_y), .Y_N(pal2_5_yn));
  drape_lpal_inv_vpc lpal2_6 (.A(pal1_3_yn), .A_N(pal1_3_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal2_6_y), .Y_N(lpal2_6_yn));
  drape_pal_inv_vpc pal2_7 (.A(pal1_1_y), .A_N(pal1_1_yn), .VPC(VPC), .Y(pal2_7_y), .Y_N(pal2_7_yn));
  drape_pal_inv_vpc pal2_8 (.A(pal1_9_y), .A_N(pal1_9_yn), .VPC(VPC), .Y(pal2_8_y), .Y_N(pal2_8_yn));
  drape_pal_inv_vpc pal2_9 (.A(pal1_10_yn), .A_N(pal1_10_y), .VPC(VPC), .Y(pal2_9_y), .Y_N(pal2_9_yn));
  drape_pal_inv_vpc pal2_10 (.A(lpal1_2_y), .A_N(lpal1_2_yn), .VPC(VPC), .Y(pal2_10_y), .Y_N(pal2_10_yn));
  drape_pal_inv_vpcb pal3_0 (.A(lpal2_2_y), .A_N(lpal2_2_yn), .VPCB(VPCB), .Y(pal3_0_y), .Y_N(pal3_0_yn));
  drape_pal_inv_vpcb pal3_1 (.A(pal2_1_yn), .A_N(pal2_1_y), .VPCB(VPCB), .Y(pal3_1_y), .Y_N(pal3_1_yn));
  drape_lpal_inv_vpcb lpal3_2 (.A(pal2_5_y), .A_N(pal2_5_yn), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal3_2_y), .Y_N(lpal3_2_yn));
  drape_pal_inv_vpcb pal3_3 (.A(pal2_4_yn), .A_N(pal2_4_y), .VPCB(VPCB), .Y(pal3_3_y), .Y_N(pal3_3_yn));
  drape_pal_inv_vpcb pal3_4 (.A(pal2_10_y), .A_N(pal2_10_yn), .VPCB(VPCB), .Y(pal3_4_y), .Y_N(pal3_4_yn));
  drape_lpal_inv_vpcb lpal3_5 (.A(pal2_7_yn), .A_N(pal2_7_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal3_5_y), .Y_N(lpal3_5_yn));
  drape_pal_inv_vpcb pal3_6 (.A(lpal2_6_yn), .A_N(lpal2_6_y), .VPCB(VPCB), .Y(pal3_6_y), .Y_N(pal3_6_yn));
  drape_lpal_inv_vpcb lpal3_7 (.A(pal2_9_yn), .A_N(pal2_9_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal3_7_y), .Y_N(lpal3_7_yn));
  drape_pal_inv_vpcb pal3_8 (.A(pal2_0_yn), .A_N(pal2_0_y), .VPCB(VPCB), .Y(pal3_8_y), .Y_N(pal3_8_yn));
  drape_pal_inv_vpcb pal3_9 (.A(pal2_8_y), .A_N(pal2_8_yn), .VPCB(VPCB), .Y(pal3_9_y), .Y_N(pal3_9_yn));
  drape_lpal_inv_vpcb lpal3_10 (.A(lpal2_3_yn), .A_N(lpal2_3_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal3_10_y), .Y_N(lpal3_10_yn));
  drape_pal_inv_vpc pal4_0 (.A(lpal3_5_yn), .A_N(lpal3_5_y), .VPC(VPC), .Y(pal4_0_y), .Y_N(pal4_0_yn));
  drape_pal_inv_vpc pal4_1 (.A(pal3_9_y), .A_N(pal3_9_yn), .VPC(VPC), .Y(pal4_1_y), .Y_N(pal4_1_yn));
  drape_pal_inv_vpc pal4_2 (.A(pal3_3_y), .A_N(pal3_3_yn), .VPC(VPC), .Y(pal4_2_y), .Y_N(pal4_2_yn));
  drape_pal_inv_vpc pal4_3 (.A(lpal3_2_yn), .A_N(lpal3_2_y), .VPC(VPC), .Y(pal4_3_y), .Y_N(pal4_3_yn));
  drape_pal_inv_vpc pal4_4 (.A(pal3_0_y), .A_N(pal3_0_yn), .VPC(VPC), .Y(pal4_4_y), .Y_N(pal4_4_yn));
  drape_lpal_inv_vpc lpal4_5 (.A(pal3_6_yn), .A_N(pal3_6_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal4_5_y), .Y_N(lpal4_5_yn));
  drape_lpal_inv_vpc lpal4_6 (.A(pal3_4_yn), .A_N(pal3_4_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal4_6_y), .Y_N(lpal4_6_yn));
  drape_pal_inv_vpc pal4_7 (.A(pal3_1_yn), .A_N(pal3_1_y), .VPC(VPC), .Y(pal4_7_y), .Y_N(pal4_7_yn));
  drape_lpal_inv_vpc lpal4_8 (.A(lpal3_7_y), .A_N(lpal3_7_yn), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal4_8_y), .Y_N(lpal4_8_yn));
  drape_lpal_inv_vpc lpal4_9 (.A(lpal3_10_yn), .A_N(lpal3_10_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal4_9_y), .Y_N(lpal4_9_yn));
  drape_lpal_inv_vpc lpal4_10 (.A(pal3_8_y), .A_N(pal3_8_yn), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal4_10_y), .Y_N(lpal4_10_yn));
  drape_pal_inv_vpcb pal5_0 (.A(lpal4_8_y), .A_N(lpal4_8_yn), .VPCB(VPCB), .Y(pal5_0_y), .Y_N(pal5_0_yn));
  drape_pal_inv_vpcb pal5_1 (.A(lpal4_9_yn), .A_N(lpal4_9_y), .VPCB(VPCB), .Y(pal5_1_y), .Y_N(pal5_1_yn));
  drape_lpal_inv_vpcb lpal5_2 (.A(pal4_2_yn), .A_N(pal4_2_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal5_2_y), .Y_N(lpal5_2_yn));
  drape_pal_inv_vpcb pal5_3 (.A(pal4_4_y), .A_N(pal4_4_yn), .VPCB(VPCB), .Y(pal5_3_y), .Y_N(pal5_3_yn));
  drape_pal_inv_vpcb pal5_4 (.A(pal4_3_yn), .A_N(pal4_3_y), .VPCB(VPCB), .Y(pal5_4_y), .Y_N(pal5_4_yn));
  drape_lpal_inv_vpcb lpal5_5 (.A(lpal4_6_yn), .A_N(lpal4_6_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal5_5_y), .Y_N(lpal5_5_yn));
  drape_pal_inv_vpcb pal5_6 (.A(lpal4_5_y), .A_N(lpal4_5_yn), .VPCB(VPCB), .Y(pal5_6_y), .Y_N(pal5_6_yn));
  drape_pal_inv_vpcb pal5_7 (.A(pal4_0_yn), .A_N(pal4_0_y), .VPCB(VPCB), .Y(pal5_7_y), .Y_N(pal5_7_yn));
  drape_lpal_inv_vpcb lpal5_8 (.A(pal4_7_yn), .A_N(pal4_7_y), .MODE(mode0), .MODE_N(mode0_n), .VPCB(VPCB), .Y(lpal5_8_y), .Y_N(lpal5_8_yn));
  drape_pal_inv_vpcb pal5_9 (.A(pal4_1_y), .A_N(pal4_1_yn), .VPCB(VPCB), .Y(pal5_9_y), .Y_N(pal5_9_yn));
  drape_pal_inv_vpcb pal5_10 (.A(lpal4_10_yn), .A_N(lpal4_10_y), .VPCB(VPCB), .Y(pal5_10_y), .Y_N(pal5_10_yn));
  drape_pal_inv_vpc pal6_0 (.A(lpal5_2_y), .A_N(lpal5_2_yn), .VPC(VPC), .Y(pal6_0_y), .Y_N(pal6_0_yn));
  drape_pal_inv_vpc pal6_1 (.A(pal5_6_y), .A_N(pal5_6_yn), .VPC(VPC), .Y(pal6_1_y), .Y_N(pal6_1_yn));
  drape_pal_inv_vpc pal6_2 (.A(pal5_4_y), .A_N(pal5_4_yn), .VPC(VPC), .Y(pal6_2_y), .Y_N(pal6_2_yn));
  drape_pal_inv_vpc pal6_3 (.A(pal5_10_y), .A_N(pal5_10_yn), .VPC(VPC), .Y(pal6_3_y), .Y_N(pal6_3_yn));
  drape_pal_inv_vpc pal6_4 (.A(pal5_9_y), .A_N(pal5_9_yn), .VPC(VPC), .Y(pal6_4_y), .Y_N(pal6_4_yn));
  drape_pal_inv_vpc pal6_5 (.A(lpal5_8_y), .A_N(lpal5_8_yn), .VPC(VPC), .Y(pal6_5_y), .Y_N(pal6_5_yn));
  drape_pal_inv_vpc pal6_6 (.A(pal5_0_y), .A_N(pal5_0_yn), .VPC(VPC), .Y(pal6_6_y), .Y_N(pal6_6_yn));
  drape_lpal_inv_vpc lpal6_7 (.A(pal5_1_yn), .A_N(pal5_1_y), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal6_7_y), .Y_N(lpal6_7_yn));
  drape_pal_inv_vpc pal6_8 (.A(pal5_3_y), .A_N(pal5_3_yn), .VPC(VPC), .Y(pal6_8_y), .Y_N(pal6_8_yn));
  drape_pal_inv_vpc pal6_9 (.A(pal5_7_yn), .A_N(pal5_7_y), .VPC(VPC), .Y(pal6_9_y), .Y_N(pal6_9_yn));
  drape_lpal_inv_vpc lpal6_10 (.A(lpal5_5_y), .A_N(lpal5_5_yn), .MODE(mode0), .MODE_N(mode0_n), .VPC(VPC), .Y(lpal6_10_y), .Y_N(lpal6_10_yn));
  drape_pal_inv_vpcb pal7_0 (.A(pal6_4_yn), .A_N(pal6_4_y), .VPCB(VPCB), .Y(pal7_0_y), .Y_N(pal7_0_yn));
  drape_pal_inv_vpcb pal7_1 (.A(lpal6_7_yn), .A_N(lpal6_7_y), .VPCB(VPCB), .Y(pal7_1_y), .Y_N(pal7_1_yn));
  drape_lpal_inv_vpcb lpal7_2 (.A(pal6_9_y), .A_N(pal6_9_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal7_2_y), .Y_N(lpal7_2_yn));
  drape_lpal_inv_vpcb lpal7_3 (.A(pal6_6_y), .A_N(pal6_6_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal7_3_y), .Y_N(lpal7_3_yn));
  drape_pal_inv_vpcb pal7_4 (.A(pal6_3_yn), .A_N(pal6_3_y), .VPCB(VPCB), .Y(pal7_4_y), .Y_N(pal7_4_yn));
  drape_pal_inv_vpcb pal7_5 (.A(lpal6_10_yn), .A_N(lpal6_10_y), .VPCB(VPCB), .Y(pal7_5_y), .Y_N(pal7_5_yn));
  drape_lpal_inv_vpcb lpal7_6 (.A(pal6_1_y), .A_N(pal6_1_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal7_6_y), .Y_N(lpal7_6_yn));
  drape_pal_inv_vpcb pal7_7 (.A(pal6_5_y), .A_N(pal6_5_yn), .VPCB(VPCB), .Y(pal7_7_y), .Y_N(pal7_7_yn));
  drape_pal_inv_vpcb pal7_8 (.A(pal6_2_yn), .A_N(pal6_2_y), .VPCB(VPCB), .Y(pal7_8_y), .Y_N(pal7_8_yn));
  drape_pal_inv_vpcb pal7_9 (.A(pal6_0_yn), .A_N(pal6_0_y), .VPCB(VPCB), .Y(pal7_9_y), .Y_N(pal7_9_yn));
  drape_pal_inv_vpcb pal7_10 (.A(pal6_8_y), .A_N(pal6_8_yn), .VPCB(VPCB), .Y(pal7_10_y), .Y_N(pal7_10_yn));
  drape_pal_inv_vpc pal8_0 (.A(pal7_7_yn), .A_N(pal7_7_y), .VPC(VPC), .Y(pal8_0_y), .Y_N(pal8_0_yn));
  drape_pal_inv_vpc pal8_1 (.A(pal7_9_y), .A_N(pal7_9_yn), .VPC(VPC), .Y(pal8_1_y), .Y_N(pal8_1_yn));
  drape_pal_inv_vpc pal8_2 (.A(lpal7_6_y), .A_N(lpal7_6_yn), .VPC(VPC), .Y(pal8_2_y), .Y_N(pal8_2_yn));
  drape_pal_inv_vpc pal8_3 (.A(pal7_5_yn), .A_N(pal7_5_y), .VPC(VPC), .Y(pal8_3_y), .Y_N(pal8_3_yn));
  drape_pal_inv_vpc pal8_4 (.A(pal7_8_yn), .A_N(pal7_8_y), .VPC(VPC), .Y(pal8_4_y), .Y_N(pal8_4_yn));
  drape_lpal_inv_vpc lpal8_5 (.A(lpal7_2_yn), .A_N(lpal7_2_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal8_5_y), .Y_N(lpal8_5_yn));
  drape_pal_inv_vpc pal8_6 (.A(pal7_0_yn), .A_N(pal7_0_y), .VPC(VPC), .Y(pal8_6_y), .Y_N(pal8_6_yn));
  drape_pal_inv_vpc pal8_7 (.A(pal7_1_y), .A_N(pal7_1_yn), .VPC(VPC), .Y(pal8_7_y), .Y_N(pal8_7_yn));
  drape_lpal_inv_vpc lpal8_8 (.A(pal7_4_y), .A_N(pal7_4_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal8_8_y), .Y_N(lpal8_8_yn));
  drape_lpal_inv_vpc lpal8_9 (.A(lpal7_3_y), .A_N(lpal7_3_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal8_9_y), .Y_N(lpal8_9_yn));
  drape_pal_inv_vpc pal8_10 (.A(pal7_10_y), .A_N(pal7_10_yn), .VPC(VPC), .Y(pal8_10_y), .Y_N(pal8_10_yn));
  drape_lpal_inv_vpcb lpal9_0 (.A(pal8_10_yn), .A_N(pal8_10_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal9_0_y), .Y_N(lpal9_0_yn));
  drape_pal_inv_vpcb pal9_1 (.A(pal8_4_yn), .A_N(pal8_4_y), .VPCB(VPCB), .Y(pal9_1_y), .Y_N(pal9_1_yn));
  drape_lpal_inv_vpcb lpal9_2 (.A(lpal8_8_yn), .A_N(lpal8_8_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal9_2_y), .Y_N(lpal9_2_yn));
  drape_pal_inv_vpcb pal9_3 (.A(pal8_7_y), .A_N(pal8_7_yn), .VPCB(VPCB), .Y(pal9_3_y), .Y_N(pal9_3_yn));
  drape_pal_inv_vpcb pal9_4 (.A(pal8_6_y), .A_N(pal8_6_yn), .VPCB(VPCB), .Y(pal9_4_y), .Y_N(pal9_4_yn));
  drape_pal_inv_vpcb pal9_5 (.A(lpal8_5_yn), .A_N(lpal8_5_y), .VPCB(VPCB), .Y(pal9_5_y), .Y_N(pal9_5_yn));
  drape_lpal_inv_vpcb lpal9_6 (.A(pal8_2_y), .A_N(pal8_2_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal9_6_y), .Y_N(lpal9_6_yn));
  drape_pal_inv_vpcb pal9_7 (.A(pal8_0_yn), .A_N(pal8_0_y), .VPCB(VPCB), .Y(pal9_7_y), .Y_N(pal9_7_yn));
  drape_lpal_inv_vpcb lpal9_8 (.A(lpal8_9_yn), .A_N(lpal8_9_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal9_8_y), .Y_N(lpal9_8_yn));
  drape_lpal_inv_vpcb lpal9_9 (.A(pal8_3_yn), .A_N(pal8_3_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal9_9_y), .Y_N(lpal9_9_yn));
  drape_pal_inv_vpcb pal9_10 (.A(pal8_1_yn), .A_N(pal8_1_y), .VPCB(VPCB), .Y(pal9_10_y), .Y_N(pal9_10_yn));
  drape_lpal_inv_vpc lpal10_0 (.A(pal9_5_yn), .A_N(pal9_5_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal10_0_y), .Y_N(lpal10_0_yn));
  drape_pal_inv_vpc pal10_1 (.A(pal9_7_y), .A_N(pal9_7_yn), .VPC(VPC), .Y(pal10_1_y), .Y_N(pal10_1_yn));
  drape_pal_inv_vpc pal10_2 (.A(pal9_10_y), .A_N(pal9_10_yn), .VPC(VPC), .Y(pal10_2_y), .Y_N(pal10_2_yn));
  drape_pal_inv_vpc pal10_3 (.A(pal9_4_y), .A_N(pal9_4_yn), .VPC(VPC), .Y(pal10_3_y), .Y_N(pal10_3_yn));
  drape_pal_inv_vpc pal10_4 (.A(pal9_3_y), .A_N(pal9_3_yn), .VPC(VPC), .Y(pal10_4_y), .Y_N(pal10_4_yn));
  drape_pal_inv_vpc pal10_5 (.A(pal9_1_yn), .A_N(pal9_1_y), .VPC(VPC), .Y(pal10_5_y), .Y_N(pal10_5_yn));
  drape_pal_inv_vpc pal10_6 (.A(lpal9_2_y), .A_N(lpal9_2_yn), .VPC(VPC), .Y(pal10_6_y), .Y_N(pal10_6_yn));
  drape_pal_inv_vpc pal10_7 (.A(lpal9_0_yn), .A_N(lpal9_0_y), .VPC(VPC), .Y(pal10_7_y), .Y_N(pal10_7_yn));
  drape_lpal_inv_vpc lpal10_8 (.A(lpal9_8_y), .A_N(lpal9_8_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal10_8_y), .Y_N(lpal10_8_yn));
  drape_lpal_inv_vpc lpal10_9 (.A(lpal9_6_y), .A_N(lpal9_6_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal10_9_y), .Y_N(lpal10_9_yn));
  drape_pal_inv_vpcb pal11_0 (.A(pal10_7_yn), .A_N(pal10_7_y), .VPCB(VPCB), .Y(pal11_0_y), .Y_N(pal11_0_yn));
  drape_lpal_inv_vpcb lpal11_1 (.A(lpal10_8_yn), .A_N(lpal10_8_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal11_1_y), .Y_N(lpal11_1_yn));
  drape_lpal_inv_vpcb lpal11_2 (.A(pal10_1_yn), .A_N(pal10_1_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal11_2_y), .Y_N(lpal11_2_yn));
  drape_pal_inv_vpcb pal11_3 (.A(pal10_6_y), .A_N(pal10_6_yn), .VPCB(VPCB), .Y(pal11_3_y), .Y_N(pal11_3_yn));
  drape_pal_inv_vpcb pal11_4 (.A(pal10_5_yn), .A_N(pal10_5_y), .VPCB(VPCB), .Y(pal11_4_y), .Y_N(pal11_4_yn));
  drape_pal_inv_vpcb pal11_5 (.A(pal10_4_y), .A_N(pal10_4_yn), .VPCB(VPCB), .Y(pal11_5_y), .Y_N(pal11_5_yn));
  drape_pal_inv_vpcb pal11_6 (.A(lpal10_9_y), .A_N(lpal10_9_yn), .VPCB(VPCB), .Y(pal11_6_y), .Y_N(pal11_6_yn));
  drape_pal_inv_vpcb pal11_7 (.A(lpal10_0_yn), .A_N(lpal10_0_y), .VPCB(VPCB), .Y(pal11_7_y), .Y_N(pal11_7_yn));
  drape_pal_inv_vpcb pal11_8 (.A(pal10_2_yn), .A_N(pal10_2_y), .VPCB(VPCB), .Y(pal11_8_y), .Y_N(pal11_8_yn));
  drape_pal_inv_vpcb pal11_9 (.A(pal10_3_y), .A_N(pal10_3_yn), .VPCB(VPCB), .Y(pal11_9_y), .Y_N(pal11_9_yn));
  drape_lpal_inv_vpc lpal12_0 (.A(pal11_8_yn), .A_N(pal11_8_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal12_0_y), .Y_N(lpal12_0_yn));
  drape_pal_inv_vpc pal12_1 (.A(lpal11_2_yn), .A_N(lpal11_2_y), .VPC(VPC), .Y(pal12_1_y), .Y_N(pal12_1_yn));
  drape_lpal_inv_vpc lpal12_2 (.A(pal11_7_y), .A_N(pal11_7_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal12_2_y), .Y_N(lpal12_2_yn));
  drape_lpal_inv_vpc lpal12_3 (.A(pal11_3_y), .A_N(pal11_3_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal12_3_y), .Y_N(lpal12_3_yn));
  drape_pal_inv_vpc pal12_4 (.A(pal11_6_yn), .A_N(pal11_6_y), .VPC(VPC), .Y(pal12_4_y), .Y_N(pal12_4_yn));
  drape_pal_inv_vpc pal12_5 (.A(lpal11_1_y), .A_N(lpal11_1_yn), .VPC(VPC), .Y(pal12_5_y), .Y_N(pal12_5_yn));
  drape_pal_inv_vpc pal12_6 (.A(pal11_0_y), .A_N(pal11_0_yn), .VPC(VPC), .Y(pal12_6_y), .Y_N(pal12_6_yn));
  drape_lpal_inv_vpc lpal12_7 (.A(pal11_9_y), .A_N(pal11_9_yn), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal12_7_y), .Y_N(lpal12_7_yn));
  drape_lpal_inv_vpc lpal12_8 (.A(pal11_4_yn), .A_N(pal11_4_y), .MODE(mode1), .MODE_N(mode1_n), .VPC(VPC), .Y(lpal12_8_y), .Y_N(lpal12_8_yn));
  drape_pal_inv_vpc pal12_9 (.A(pal11_5_y), .A_N(pal11_5_yn), .VPC(VPC), .Y(pal12_9_y), .Y_N(pal12_9_yn));
  drape_lpal_inv_vpcb lpal13_0 (.A(pal12_6_yn), .A_N(pal12_6_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal13_0_y), .Y_N(lpal13_0_yn));
  drape_lpal_inv_vpcb lpal13_1 (.A(pal12_9_yn), .A_N(pal12_9_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal13_1_y), .Y_N(lpal13_1_yn));
  drape_pal_inv_vpcb pal13_2 (.A(lpal12_7_y), .A_N(lpal12_7_yn), .VPCB(VPCB), .Y(pal13_2_y), .Y_N(pal13_2_yn));
  drape_lpal_inv_vpcb lpal13_3 (.A(pal12_1_y), .A_N(pal12_1_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal13_3_y), .Y_N(lpal13_3_yn));
  drape_pal_inv_vpcb pal13_4 (.A(pal12_4_y), .A_N(pal12_4_yn), .VPCB(VPCB), .Y(pal13_4_y), .Y_N(pal13_4_yn));
  drape_lpal_inv_vpcb lpal13_5 (.A(lpal12_2_y), .A_N(lpal12_2_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal13_5_y), .Y_N(lpal13_5_yn));
  drape_lpal_inv_vpcb lpal13_6 (.A(pal12_5_yn), .A_N(pal12_5_y), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal13_6_y), .Y_N(lpal13_6_yn));
  drape_pal_inv_vpcb pal13_7 (.A(lpal12_0_y), .A_N(lpal12_0_yn), .VPCB(VPCB), .Y(pal13_7_y), .Y_N(pal13_7_yn));
  drape_pal_inv_vpcb pal13_8 (.A(lpal12_8_y), .A_N(lpal12_8_yn), .VPCB(VPCB), .Y(pal13_8_y), .Y_N(pal13_8_yn));
  drape_lpal_inv_vpcb lpal13_9 (.A(lpal12_3_y), .A_N(lpal12_3_yn), .MODE(mode1), .MODE_N(mode1_n), .VPCB(VPCB), .Y(lpal13_9_y), .Y_N(lpal13_9_yn));
  drape_inv_1 inv0_0 (.A(b0), .Y(c0_0));
  drape_inv_1 inv0_1 (.A(c0_0), .Y(c0_1));
  drape_inv_1 inv0_2 (.A(c0_1), .Y(c0_2));
  drape_inv_1 inv1_0 (.A(b1), .Y(c1_0));
  drape_inv_1 inv1_1 (.A(c1_0), .Y(c1_1));
  drape_inv_1 inv1_2 (.A(c1_1), .Y(c1_2));
  drape_inv_1 inv1_3 (.A(c1_2), .Y(c1_3));
  drape_inv_1 inv1_4 (.A(c1_3), .Y(c1_4));
  drape_inv_1 inv2_0 (.A(b2), .Y(c2_0));
  drape_inv_1 inv2_1 (.A(c2_0), .Y(c2_1));
  drape_inv_1 inv2_2 (.A(c2_1), .Y(c2_2));
  drape_inv_1 inv2_3 (.A(c2_2), .Y(c2_3));
  drape_inv_1 inv2_4 (.A(c2_3), .Y(c2_4));
  drape_inv_1 inv2_5 (.A(c2_4), .Y(c2_5));
  drape_inv_1 inv3_0 (.A(b3), .Y(c3_0));
  drape_inv_1 inv3_1 (.A(c3_0), .Y(c3_1));
  drape_inv_1 inv3_2 (.A(c3_1), .Y(c3_2));
  drape_inv_1 inv3_3 (.A(c3_2), .Y(c3_3));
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
  drape_inv_1 inv5_6 (.A(c5_5), .Y(c5_6));
  drape_inv_1 inv5_7 (.A(c5_6), .Y(c5_7));
  drape_inv_1 inv6_0 (.A(b6), .Y(c6_0));
  drape_inv_1 inv6_1 (.A(c6_0), .Y(c6_1));
  drape_inv_1 inv6_2 (.A(c6_1), .Y(c6_2));
  drape_inv_1 inv6_3 (.A(c6_2), .Y(c6_3));
  drape_inv_1 inv6_4 (.A(c6_3), .Y(c6_4));
  drape_inv_1 inv7_0 (.A(b7), .Y(c7_0));
  drape_inv_1 inv7_1 (.A(c7_0), .Y(c7_1));
  drape_inv_1 inv7_2 (.A(c7_1), .Y(c7_2));
  drape_inv_1 inv8_0 (.A(b8), .Y(c8_0));
  drape_inv_1 inv8_1 (.A(c8_0), .Y(c8_1));
  drape_inv_1 inv8_2 (.A(c8_1), .Y(c8_2));
  drape_inv_1 inv8_3 (.A(c8_2), .Y(c8_3));
  drape_inv_1 inv8_4 (.A(c8_3), .Y(c8_4));
  drape_inv_1 inv9_0 (.A(b9), .Y(c9_0));
  drape_inv_1 inv9_1 (.A(c9_0), .Y(c9_1));
  drape_inv_1 inv9_2 (.A(c9_1), .Y(c9_2));
  drape_inv_1 inv9_3 (.A(c9_2), .Y(c9_3));
  drape_inv_1 inv10_0 (.A(b10), .Y(c10_0));

endmodule
