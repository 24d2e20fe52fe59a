* NAND2 probe, one instance written on two lines
.subckt reach_probe A B Y VDD VSS
XN1 Y A N VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 N B VSS VSS
+ sg13_lv_nmos w=0.74u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
