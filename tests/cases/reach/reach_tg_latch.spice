* Transmission-gate D latch, transparent while CLK is high, with a feedback inverter and transmission gate
.subckt reach_tg_latch D CLK Q VDD VSS
* Clock and data inverters
XNC CLK_N CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPC CLK_N CLK VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XND D_N D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPD D_N D VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Input transmission gate
XNT D_N CLK M VSS sg13_lv_nmos w=0.74u l=0.13u
XPT D_N CLK_N M VDD sg13_lv_pmos w=0.96u l=0.13u
* Storage loop, held while CLK is low
XNM M_N M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPM M_N M VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XNF F M_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XPF F M_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNK F CLK_N M VSS sg13_lv_nmos w=0.42u l=0.13u
XPK F CLK M VDD sg13_lv_pmos w=0.42u l=0.13u
* Output inverter
XNQ Q M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPQ Q M VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
