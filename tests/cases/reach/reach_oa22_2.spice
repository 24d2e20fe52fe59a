* OR-AND 2-2 of drive 2, an OAI22 followed by an inverter of two devices in parallel on each side
.subckt reach_oa22_2 A1 A2 B1 B2 Y VDD VSS
* OAI22
XNA1 Y_N A1 N VSS sg13_lv_nmos w=0.74u l=0.13u
XNA2 Y_N A2 N VSS sg13_lv_nmos w=0.74u l=0.13u
XNB1 N B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNB2 N B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPA1 PA A1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPA2 Y_N A2 PA VDD sg13_lv_pmos w=0.96u l=0.13u
XPB1 PB B1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPB2 Y_N B2 PB VDD sg13_lv_pmos w=0.96u l=0.13u
* Output inverter, each side repeated
XNY1 Y Y_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNY2 Y Y_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPY1 Y Y_N VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPY2 Y Y_N VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
