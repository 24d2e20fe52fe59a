* Buffer and inverter in one file
.subckt buf A Y VDD VSS
XN1 B A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 B A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
.subckt inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
