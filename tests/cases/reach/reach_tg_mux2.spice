* Transmission-gate 2:1 multiplexer with inverters on its inputs and its output, Y is A while S is low and B while S is high
.subckt reach_tg_mux2 A B S Y VDD VSS
* Input and select inverters
XNA A_N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPA A_N A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XNB B_N B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPB B_N B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XNS S_N S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPS S_N S VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Transmission gates
XNTA A_N S_N M VSS sg13_lv_nmos w=0.74u l=0.13u
XPTA A_N S M VDD sg13_lv_pmos w=0.96u l=0.13u
XNTB B_N S M VSS sg13_lv_nmos w=0.74u l=0.13u
XPTB B_N S_N M VDD sg13_lv_pmos w=0.96u l=0.13u
* Output inverter
XNY Y M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPY Y M VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
