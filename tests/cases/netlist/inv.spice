* Inverter with widths in nm and a continued line
.subckt inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP Y A VDD VDD sg13_lv_pmos
+ w=0.96u l=0.13u
.ends
