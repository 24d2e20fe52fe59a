// Written by char/specify.py from cells/drape_tap.v, with delays in ns from the typical Liberty
`timescale 1ns/1ps
// Well and substrate tap, no logic
module drape_tap ();
endmodule
