* Static CMOS buffer
.subckt drape_buf_1 A Y VDD VSS
XNA AN A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XPA AN A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XNY Y AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPY Y AN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends
