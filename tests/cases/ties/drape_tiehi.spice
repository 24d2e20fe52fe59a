* Behavioural tie-high cell at 97 % of VDD, for the measurement test
.subckt drape_tiehi L_HI VDD VSS
BH L_HI VSS V=0.97 * v(VDD)
.ends
