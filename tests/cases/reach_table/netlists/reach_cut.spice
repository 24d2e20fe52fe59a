* Inverter probe
.subckt reach_cut A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
