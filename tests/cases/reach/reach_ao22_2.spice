* AND-OR 2-2 of drive 2, an AOI22 followed by an inverter of two devices in parallel on each side
.subckt reach_ao22_2 A1 A2 B1 B2 Y VDD VSS
* AOI22
XNA1 Y_N A1 NA VSS sg13_lv_nmos w=0.74u l=0.13u
XNA2 NA A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNB1 Y_N B1 NB VSS sg13_lv_nmos w=0.74u l=0.13u
XNB2 NB B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPA1 P A1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPA2 P A2 VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPB1 Y_N B1 P VDD sg13_lv_pmos w=0.96u l=0.13u
XPB2 Y_N B2 P VDD sg13_lv_pmos w=0.96u l=0.13u
* Output inverter, each side repeated
XNY1 Y Y_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNY2 Y Y_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPY1 Y Y_N VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPY2 Y Y_N VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
