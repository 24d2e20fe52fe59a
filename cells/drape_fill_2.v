// Filler, no logic
module drape_fill_2 ();
endmodule
