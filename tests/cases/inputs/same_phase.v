// A VPCB gate reading a VPCB gate

module same_phase (input A, input A_N, input MODE, input MODE_N, input VPCB, output Y, output Y_N);
  wire rail, rail_n;
  drape_lpal_inv_vpcb first  (.A(A),    .A_N(A_N),    .MODE(MODE), .MODE_N(MODE_N), .VPCB(VPCB), .Y(rail), .Y_N(rail_n));
  drape_lpal_inv_vpcb second (.A(rail), .A_N(rail_n), .MODE(MODE), .MODE_N(MODE_N), .VPCB(VPCB), .Y(Y),    .Y_N(Y_N));
endmodule
