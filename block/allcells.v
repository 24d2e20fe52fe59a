// Every row cell in a block

module allcells (
  input  A,
  input  A_N,
  input  B,
  input  C,
  input  C_N,
  input  MODE,
  input  MODE_N,
  input  CLK,
  input  VPC,
  input  VPCB,
  output Y,
  output Y_N,
  output Z,
  output W,
  output W_N,
  output G,
  output G_N,
  output X,
  output X_N,
  output D,
  output E,
  output R
);

  wire [7:1] rail;
  wire [7:1] rail_n;
  wire [5:1] stage;
  wire [3:1] lrail;
  wire [3:1] lrail_n;
  wire [3:1] gate;
  wire [3:1] gate_n;
  wire [3:1] parity;
  wire [3:1] parity_n;
  wire mode_line;
  wire mode_n_line;
  wire clock_line;
  wire high;
  wire spare_high;
  wire spare_low;
  wire spare_clock;

  // PAL chain, phases alternating from VPC
  drape_pal_inv_vpc  pal1 (.A(A),         .A_N(A_N),       .VPC(VPC),   .Y(rail[1]), .Y_N(rail_n[1]));
  drape_pal_inv_vpcb pal2 (.A(rail[1]),   .A_N(rail_n[1]), .VPCB(VPCB), .Y(rail[2]), .Y_N(rail_n[2]));
  drape_pal_inv_vpc  pal3 (.A(rail[2]),   .A_N(rail_n[2]), .VPC(VPC),   .Y(rail[3]), .Y_N(rail_n[3]));
  drape_pal_inv_vpcb pal4 (.A(rail[3]),   .A_N(rail_n[3]), .VPCB(VPCB), .Y(rail[4]), .Y_N(rail_n[4]));
  drape_pal_inv_vpc  pal5 (.A(rail[4]),   .A_N(rail_n[4]), .VPC(VPC),   .Y(rail[5]), .Y_N(rail_n[5]));
  drape_pal_inv_vpcb pal6 (.A(rail[5]),   .A_N(rail_n[5]), .VPCB(VPCB), .Y(rail[6]), .Y_N(rail_n[6]));
  drape_pal_inv_vpc  pal7 (.A(rail[6]),   .A_N(rail_n[6]), .VPC(VPC),   .Y(rail[7]), .Y_N(rail_n[7]));
  drape_pal_inv_vpcb pal8 (.A(rail[7]),   .A_N(rail_n[7]), .VPCB(VPCB), .Y(Y),       .Y_N(Y_N));

  // LPAL chain on one mode line, phases alternating from VPC
  drape_lpal_inv_vpc  lpal1 (.A(C),        .A_N(C_N),        .MODE(mode_line), .MODE_N(mode_n_line), .VPC(VPC),   .Y(lrail[1]), .Y_N(lrail_n[1]));
  drape_lpal_inv_vpcb lpal2 (.A(lrail[1]), .A_N(lrail_n[1]), .MODE(mode_line), .MODE_N(mode_n_line), .VPCB(VPCB), .Y(lrail[2]), .Y_N(lrail_n[2]));
  drape_lpal_inv_vpc  lpal3 (.A(lrail[2]), .A_N(lrail_n[2]), .MODE(mode_line), .MODE_N(mode_n_line), .VPC(VPC),   .Y(lrail[3]), .Y_N(lrail_n[3]));
  drape_lpal_inv_vpcb lpal4 (.A(lrail[3]), .A_N(lrail_n[3]), .MODE(mode_line), .MODE_N(mode_n_line), .VPCB(VPCB), .Y(W),        .Y_N(W_N));

  // LPAL AND2 chain, each gate reading the LPAL and PAL chains' rails of the phase before its own
  drape_lpal_and2_vpcb and1 (.A(lrail[1]), .A_N(lrail_n[1]), .B(rail[1]),   .B_N(rail_n[1]),
                             .MODE(mode_line), .MODE_N(mode_n_line), .VPCB(VPCB), .Y(gate[1]), .Y_N(gate_n[1]));
  drape_lpal_and2_vpc  and2 (.A(gate[1]),  .A_N(gate_n[1]),  .B(lrail[2]),  .B_N(lrail_n[2]),
                             .MODE(mode_line), .MODE_N(mode_n_line), .VPC(VPC),   .Y(gate[2]), .Y_N(gate_n[2]));
  drape_lpal_and2_vpcb and3 (.A(gate[2]),  .A_N(gate_n[2]),  .B(rail[3]),   .B_N(rail_n[3]),
                             .MODE(mode_line), .MODE_N(mode_n_line), .VPCB(VPCB), .Y(gate[3]), .Y_N(gate_n[3]));
  drape_lpal_and2_vpc  and4 (.A(gate[3]),  .A_N(gate_n[3]),  .B(rail[4]),   .B_N(rail_n[4]),
                             .MODE(mode_line), .MODE_N(mode_n_line), .VPC(VPC),   .Y(G),       .Y_N(G_N));

  // LPAL XOR2 chain, each gate reading rails of the phase before its own, from the chains above
  drape_lpal_xor2_vpcb xor1 (.A(rail[1]),   .A_N(rail_n[1]),   .B(lrail[1]), .B_N(lrail_n[1]),
                             .MODE(mode_line), .MODE_N(mode_n_line), .VPCB(VPCB), .Y(parity[1]), .Y_N(parity_n[1]));
  drape_lpal_xor2_vpc  xor2 (.A(parity[1]), .A_N(parity_n[1]), .B(gate[1]),   .B_N(gate_n[1]),
                             .MODE(mode_line), .MODE_N(mode_n_line), .VPC(VPC),   .Y(parity[2]), .Y_N(parity_n[2]));
  drape_lpal_xor2_vpcb xor3 (.A(parity[2]), .A_N(parity_n[2]), .B(lrail[3]), .B_N(lrail_n[3]),
                             .MODE(mode_line), .MODE_N(mode_n_line), .VPCB(VPCB), .Y(parity[3]), .Y_N(parity_n[3]));
  drape_lpal_xor2_vpc  xor4 (.A(parity[3]), .A_N(parity_n[3]), .B(gate[3]),   .B_N(gate_n[3]),
                             .MODE(mode_line), .MODE_N(mode_n_line), .VPC(VPC),   .Y(X),         .Y_N(X_N));

  // CMOS buffers on the mode lines and on CLK
  drape_buf_1 mode_buffer   (.A(MODE),   .Y(mode_line));
  drape_buf_1 mode_n_buffer (.A(MODE_N), .Y(mode_n_line));
  drape_buf_1 clock_buffer  (.A(CLK),    .Y(clock_line));

  // Domino buffers reading the LPAL inverter and AND2 chains while CLK is high, and a replica of CLK
  drape_domino_buf catch_w (.A(W),    .CLK(clock_line), .Y(D));
  drape_domino_buf catch_g (.A(G),    .CLK(clock_line), .Y(E));
  drape_tiehi      tie_replica (.L_HI(high));
  drape_domino_buf replica (.A(high), .CLK(clock_line), .Y(R));

  // Spare cells, inputs tied
  drape_tiehi      tie_spare_high (.L_HI(spare_high));
  drape_buf_1      spare_buffer   (.A(spare_high), .Y());
  drape_tielo      tie_spare_low  (.L_LO(spare_low));
  drape_inv_1      spare_inverter (.A(spare_low), .Y());
  drape_tielo      tie_spare_clock (.L_LO(spare_clock));
  drape_domino_buf spare_domino   (.A(spare_clock), .CLK(clock_line), .Y());

  // CMOS inverter chain
  drape_inv_1 inv1 (.A(B),        .Y(stage[1]));
  drape_inv_1 inv2 (.A(stage[1]), .Y(stage[2]));
  drape_inv_1 inv3 (.A(stage[2]), .Y(stage[3]));
  drape_inv_1 inv4 (.A(stage[3]), .Y(stage[4]));
  drape_inv_1 inv5 (.A(stage[4]), .Y(stage[5]));
  drape_inv_1 inv6 (.A(stage[5]), .Y(Z));

endmodule
