// LPAL dual-rail inverter, a PAL inverter that holds its outputs while MODE is high
module drape_lpal_inv (A, A_N, MODE, MODE_N, PC, Y, Y_N);
  input A;
  input A_N;
  input MODE;
  input MODE_N;
  input PC;
  output Y;
  output Y_N;
  reg Y;
  reg Y_N;

  always @(*)
    if (!MODE) begin
      Y = PC & A_N;
      Y_N = PC & A;
    end
endmodule
