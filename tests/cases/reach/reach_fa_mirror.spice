* Mirror full adder, 24-device core with output inverters on the sum and the carry
.subckt reach_fa_mirror A B CI S CO VDD VSS
* Inverted carry
XPC1 PC1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPC2 PC1 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPC3 CO_N CI PC1 VDD sg13_lv_pmos w=0.96u l=0.13u
XPC4 PC2 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPC5 CO_N B PC2 VDD sg13_lv_pmos w=0.96u l=0.13u
XNC1 NC1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNC2 NC1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNC3 CO_N CI NC1 VSS sg13_lv_nmos w=0.74u l=0.13u
XNC4 NC2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNC5 CO_N B NC2 VSS sg13_lv_nmos w=0.74u l=0.13u
* Inverted sum
XPS1 PS1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPS2 PS1 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPS3 PS1 CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPS4 S_N CO_N PS1 VDD sg13_lv_pmos w=0.96u l=0.13u
XPS5 PS2 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPS6 PS3 B PS2 VDD sg13_lv_pmos w=0.96u l=0.13u
XPS7 S_N CI PS3 VDD sg13_lv_pmos w=0.96u l=0.13u
XNS1 NS1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNS2 NS1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNS3 NS1 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNS4 S_N CO_N NS1 VSS sg13_lv_nmos w=0.74u l=0.13u
XNS5 NS2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNS6 NS3 B NS2 VSS sg13_lv_nmos w=0.74u l=0.13u
XNS7 S_N CI NS3 VSS sg13_lv_nmos w=0.74u l=0.13u
* Output inverters
XNCO CO CO_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPCO CO CO_N VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XNSO S S_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPSO S S_N VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
