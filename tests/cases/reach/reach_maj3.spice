* Three-input majority gate, the mirror adder's carry stage followed by an inverter
.subckt reach_maj3 A B C Y VDD VSS
* Inverted majority
XP1 P1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XP2 P1 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XP3 Y_N C P1 VDD sg13_lv_pmos w=0.96u l=0.13u
XP4 P2 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XP5 Y_N B P2 VDD sg13_lv_pmos w=0.96u l=0.13u
XN1 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 N1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN3 Y_N C N1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN4 N2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN5 Y_N B N2 VSS sg13_lv_nmos w=0.74u l=0.13u
* Output inverter
XNY Y Y_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPY Y Y_N VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
