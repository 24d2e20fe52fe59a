// Written by char/specify.py from cells/drape_tielo.v, with delays in ns from the typical Liberty
`timescale 1ns/1ps
// Tie-low cell
module drape_tielo (L_LO);
  output L_LO;

  assign L_LO = 1'b0;
endmodule
