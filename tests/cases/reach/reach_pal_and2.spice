* PAL dual-rail AND2 with stacked discharge, the LPAL AND2 without its mode switch and standby clamp
.subckt reach_pal_and2 A A_N B B_N Y Y_N VPC VDD VSS
XPY Y Y_N VPC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y VPC VDD sg13_lv_pmos w=0.5u l=0.13u
XNYA NY A VPC VSS sg13_lv_nmos w=0.5u l=0.13u
XNYB Y B NY VSS sg13_lv_nmos w=0.5u l=0.13u
XNNA Y_N A_N VPC VSS sg13_lv_nmos w=0.5u l=0.13u
XNNB Y_N B_N VPC VSS sg13_lv_nmos w=0.5u l=0.13u
XDYA1 Y A_N DYA1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYA2 DYA1 A_N DYA2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYA3 DYA2 A_N DYA3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYA4 DYA3 A_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDYB1 Y B_N DYB1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYB2 DYB1 B_N DYB2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYB3 DYB2 B_N DYB3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYB4 DYB3 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDN1 Y_N A DN1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDN2 DN1 B DN2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDN3 DN2 A DN3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDN4 DN3 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
