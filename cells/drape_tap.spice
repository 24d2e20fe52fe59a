* drape: --ties
* Well and substrate ties under the rails
.subckt drape_tap VDD VSS
.ends
