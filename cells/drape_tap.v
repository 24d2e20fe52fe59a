// Well and substrate tap, no logic
module drape_tap ();
endmodule
