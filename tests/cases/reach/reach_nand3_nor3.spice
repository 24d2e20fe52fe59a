* NAND3 and NOR3 on shared inputs, one cell with two outputs
.subckt reach_nand3_nor3 A B C YA YO VDD VSS
* NAND3
XNA YA A NA1 VSS sg13_lv_nmos w=0.74u l=0.13u
XNB NA1 B NA2 VSS sg13_lv_nmos w=0.74u l=0.13u
XNC NA2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPA YA A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPB YA B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XPC YA C VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* NOR3
XMA YO A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMB YO B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMC YO C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XQA QA1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XQB QA2 B QA1 VDD sg13_lv_pmos w=0.96u l=0.13u
XQC YO C QA2 VDD sg13_lv_pmos w=0.96u l=0.13u
.ends
