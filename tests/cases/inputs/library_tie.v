// An LPAL inverter whose inputs come from the library's tie cells

module library_tie (input MODE, input MODE_N, input VPC, output Y, output Y_N);
  wire high;
  wire low;
  drape_tiehi tie_high (.L_HI(high));
  drape_tielo tie_low (.L_LO(low));
  drape_lpal_inv_vpc gate (.A(high), .A_N(low), .MODE(MODE), .MODE_N(MODE_N), .VPC(VPC), .Y(Y), .Y_N(Y_N));
endmodule
