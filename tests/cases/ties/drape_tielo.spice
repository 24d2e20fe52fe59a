* Behavioural tie-low cell at 2 % of VDD, for the measurement test
.subckt drape_tielo L_LO VDD VSS
BL L_LO VSS V=0.02 * v(VDD)
.ends
