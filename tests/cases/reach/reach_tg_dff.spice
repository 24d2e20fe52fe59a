* Master-slave D flip-flop of transmission gates, taking D on the rising edge of CLK
.subckt reach_tg_dff D CLK Q VDD VSS
* Clock inverters
XNC1 CLK_N CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPC1 CLK_N CLK VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XNC2 CLK_B CLK_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPC2 CLK_B CLK_N VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Data inverter
XND D_N D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPD D_N D VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Master, transparent while CLK is low
XNT1 D_N CLK_N M1 VSS sg13_lv_nmos w=0.74u l=0.13u
XPT1 D_N CLK_B M1 VDD sg13_lv_pmos w=0.96u l=0.13u
XNM1 M2 M1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPM1 M2 M1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XNF1 MF M2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XPF1 MF M2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNK1 MF CLK_B M1 VSS sg13_lv_nmos w=0.42u l=0.13u
XPK1 MF CLK_N M1 VDD sg13_lv_pmos w=0.42u l=0.13u
* Slave, transparent while CLK is high
XNT2 M2 CLK_B S1 VSS sg13_lv_nmos w=0.74u l=0.13u
XPT2 M2 CLK_N S1 VDD sg13_lv_pmos w=0.96u l=0.13u
XNM2 S2 S1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPM2 S2 S1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XNF2 SF S2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XPF2 SF S2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNK2 SF CLK_N S1 VSS sg13_lv_nmos w=0.42u l=0.13u
XPK2 SF CLK_B S1 VDD sg13_lv_pmos w=0.42u l=0.13u
* Output inverter
XNQ Q S2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPQ Q S2 VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
