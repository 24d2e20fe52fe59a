* drape: --sites 2
* Filler: rails and well band only
.subckt drape_fill_2 VDD VSS
.ends
