// PAL dual-rail inverter, outputs follow the power clock
module drape_pal_inv (A, A_N, PC, Y, Y_N);
  input A;
  input A_N;
  input PC;
  output Y;
  output Y_N;

  assign Y = PC & A_N;
  assign Y_N = PC & A;
endmodule
