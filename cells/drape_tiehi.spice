* Tie-high cell, L_HI through a PMOS held on by its own output
.subckt drape_tiehi L_HI VDD VSS
XP L_HI LO VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN LO L_HI VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
