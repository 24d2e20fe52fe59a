// LPAL dual-rail XOR/XNOR, holding its outputs while MODE is high
module drape_lpal_xor2 (A, A_N, B, B_N, MODE, MODE_N, PC, Y, Y_N);
  input A;
  input A_N;
  input B;
  input B_N;
  input MODE;
  input MODE_N;
  input PC;
  output Y;
  output Y_N;
  reg Y;
  reg Y_N;

  always @(*)
    if (!MODE) begin
      Y = PC & ((A & B_N) | (A_N & B));
      Y_N = PC & ((A & B) | (A_N & B_N));
    end
endmodule
