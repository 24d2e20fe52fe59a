* LPAL dual-rail XOR2 with stacked discharge, standby clamp on each rail
* drape: --adjacent XKY1,XKY2,XKN2,XKN1
.subckt drape_lpal_xor2 A A_N B B_N MODE MODE_N Y Y_N PC VDD VSS
XHP PCI MODE PC VDD sg13_lv_pmos w=1.0u l=0.13u
XHN PCI MODE_N PC VSS sg13_lv_nmos w=1.0u l=0.13u
XPY Y Y_N PCI VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PCI VDD sg13_lv_pmos w=0.5u l=0.13u
XNA NA A PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XNAN NAN A_N PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XNY1 Y B_N NA VSS sg13_lv_nmos w=0.5u l=0.13u
XNY0 Y B NAN VSS sg13_lv_nmos w=0.5u l=0.13u
XNN1 Y_N B NA VSS sg13_lv_nmos w=0.5u l=0.13u
XNN0 Y_N B_N NAN VSS sg13_lv_nmos w=0.5u l=0.13u
XDA1 DA A DA1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDA2 DA1 A DA2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDA3 DA2 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDAN1 DAN A_N DAN1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDAN2 DAN1 A_N DAN2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDAN3 DAN2 A_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDY1 Y B DA VSS sg13_lv_nmos w=0.3u l=0.13u
XDY0 Y B_N DAN VSS sg13_lv_nmos w=0.3u l=0.13u
XDN1 Y_N B_N DA VSS sg13_lv_nmos w=0.3u l=0.13u
XDN0 Y_N B DAN VSS sg13_lv_nmos w=0.3u l=0.13u
* Clear the low rail in standby, gated by the held high rail and MODE
XKY1 Y Y_N KY VSS sg13_lv_nmos w=0.3u l=0.13u
XKY2 KY MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XKN1 Y_N Y KN VSS sg13_lv_nmos w=0.3u l=0.13u
XKN2 KN MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
