* PAL inverter of the first landing, one discharge device on each rail
.subckt pal_landed A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PC VSS sg13_lv_nmos w=0.5u l=0.13u
XDY Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDN Y_N A_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
