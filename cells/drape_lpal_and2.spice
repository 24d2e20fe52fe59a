* LPAL dual-rail AND2 with stacked discharge, standby clamp on each rail
* drape: --adjacent XKY1,XKY2,XKN2,XKN1
.subckt drape_lpal_and2 A A_N B B_N MODE MODE_N Y Y_N PC VDD VSS
XHP PCI MODE PC VDD sg13_lv_pmos w=1.0u l=0.13u
XHN PCI MODE_N PC VSS sg13_lv_nmos w=1.0u l=0.13u
XPY Y Y_N PCI VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PCI VDD sg13_lv_pmos w=0.5u l=0.13u
XNYA NY A PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XNYB Y B NY VSS sg13_lv_nmos w=0.5u l=0.13u
XNNA Y_N A_N PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XNNB Y_N B_N PCI VSS sg13_lv_nmos w=0.5u l=0.13u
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
* Clear the low rail in standby, gated by the held high rail and MODE
XKY1 Y Y_N KY VSS sg13_lv_nmos w=0.3u l=0.13u
XKY2 KY MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XKN1 Y_N Y KN VSS sg13_lv_nmos w=0.3u l=0.13u
XKN2 KN MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
