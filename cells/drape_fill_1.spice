* Filler: rails and well band only
.subckt drape_fill_1 VDD VSS
.ends
