* LPAL dual-rail AND3 with stacked discharge, standby clamp on each rail
* drape: --adjacent XKY1,XKY2,XKN2,XKN1
.subckt reach_lpal_and3 A A_N B B_N C C_N MODE MODE_N Y Y_N VPC VDD VSS
XHP PCI MODE VPC VDD sg13_lv_pmos w=1.0u l=0.13u
XHN PCI MODE_N VPC VSS sg13_lv_nmos w=1.0u l=0.13u
XPY Y Y_N PCI VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PCI VDD sg13_lv_pmos w=0.5u l=0.13u
XNYA NY1 A PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XNYB NY2 B NY1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNYC Y C NY2 VSS sg13_lv_nmos w=0.5u l=0.13u
XNNA Y_N A_N PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XNNB Y_N B_N PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XNNC Y_N C_N PCI VSS sg13_lv_nmos w=0.5u l=0.13u
* Discharge Y while A, B or C is low, one stack for each first low input
XDYA1 Y A_N DYA1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYA2 DYA1 A_N DYA2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYA3 DYA2 A_N DYA3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYA4 DYA3 A_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDYB1 Y B_N DYB1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYB2 DYB1 B_N DYB2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYB3 DYB2 B_N DYB3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYB4 DYB3 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDYC1 Y C_N DYC1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYC2 DYC1 C_N DYC2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYC3 DYC2 B DYC3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYC4 DYC3 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Discharge Y_N while all three are high
XDN1 Y_N A DN1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDN2 DN1 B DN2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDN3 DN2 C DN3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDN4 DN3 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Clear the low rail in standby, gated by the held high rail and MODE
XKY1 Y Y_N KY VSS sg13_lv_nmos w=0.3u l=0.13u
XKY2 KY MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XKN1 Y_N Y KN VSS sg13_lv_nmos w=0.3u l=0.13u
XKN2 KN MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
