// An LPAL gate whose mode lines come from CMOS inverters

module mode_static (input A, input A_N, input STANDBY, input VPC, output Y, output Y_N);
  wire mode, mode_n;
  drape_inv_1 mode_driver   (.A(STANDBY), .Y(mode_n));
  drape_inv_1 mode_n_driver (.A(mode_n),  .Y(mode));
  drape_lpal_inv_vpc gate (.A(A), .A_N(A_N), .MODE(mode), .MODE_N(mode_n), .VPC(VPC), .Y(Y), .Y_N(Y_N));
endmodule
