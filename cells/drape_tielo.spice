* Tie-low cell, L_LO through an NMOS held on by its own output
.subckt drape_tielo L_LO VDD VSS
XN L_LO HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP HI L_LO VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends
