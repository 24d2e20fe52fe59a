// Filler, no logic
module drape_fill_1 ();
endmodule
