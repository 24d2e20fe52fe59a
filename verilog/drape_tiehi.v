// Written by char/specify.py from cells/drape_tiehi.v, with delays in ns from the typical Liberty
`timescale 1ns/1ps
// Tie-high cell
module drape_tiehi (L_HI);
  output L_HI;

  assign L_HI = 1'b1;
endmodule
