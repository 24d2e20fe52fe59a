// Written by char/specify.py from cells/drape_fill_2.v, with delays in ns from the typical Liberty
`timescale 1ns/1ps
// Filler, no logic
module drape_fill_2 ();
endmodule
