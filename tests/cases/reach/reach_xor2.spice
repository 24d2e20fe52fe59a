* Static CMOS XOR2 of twelve devices, with inverters on both inputs
.subckt reach_xor2 A B Y VDD VSS
* Input inverters
XNA A_N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPA A_N A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XNB B_N B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPB B_N B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Pull Y low while A and B agree
XN1 Y A N1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 N1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN3 Y A_N N2 VSS sg13_lv_nmos w=0.74u l=0.13u
XN4 N2 B_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* Pull Y high while they differ
XP1 P1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XP2 Y B_N P1 VDD sg13_lv_pmos w=0.96u l=0.13u
XP3 P2 A_N VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XP4 Y B P2 VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
