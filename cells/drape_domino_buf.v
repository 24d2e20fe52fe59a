// Footed domino buffer, reset while CLK is low and held high from A until CLK falls
module drape_domino_buf (A, CLK, Y);
  input A;
  input CLK;
  output Y;
  reg Y;

  // X stays discharged once A has pulled it down, so Y ignores A falling again until CLK falls
  always @(*)
    if (!CLK)
      Y = 1'b0;
    else if (A)
      Y = 1'b1;
endmodule
