* LPAL dual-rail XOR2 whose four discharge stacks share no inner node, standby clamp on each rail
* drape: --adjacent XKY1,XKY2,XKN2,XKN1
.subckt reach_lpal_xor2_split A A_N B B_N MODE MODE_N Y Y_N VPC VDD VSS
XHP PCI MODE VPC VDD sg13_lv_pmos w=1.0u l=0.13u
XHN PCI MODE_N VPC VSS sg13_lv_nmos w=1.0u l=0.13u
XPY Y Y_N PCI VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PCI VDD sg13_lv_pmos w=0.5u l=0.13u
XNA NA A PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XNAN NAN A_N PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XNY1 Y B_N NA VSS sg13_lv_nmos w=0.5u l=0.13u
XNY0 Y B NAN VSS sg13_lv_nmos w=0.5u l=0.13u
XNN1 Y_N B NA VSS sg13_lv_nmos w=0.5u l=0.13u
XNN0 Y_N B_N NAN VSS sg13_lv_nmos w=0.5u l=0.13u
* Discharge Y while A and B agree
XDYA1 Y B DYA1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYA2 DYA1 A DYA2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYA3 DYA2 A DYA3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYA4 DYA3 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDYAN1 Y B_N DYAN1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYAN2 DYAN1 A_N DYAN2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYAN3 DYAN2 A_N DYAN3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDYAN4 DYAN3 A_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Discharge Y_N while they differ
XDNA1 Y_N B_N DNA1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDNA2 DNA1 A DNA2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDNA3 DNA2 A DNA3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDNA4 DNA3 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDNAN1 Y_N B DNAN1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDNAN2 DNAN1 A_N DNAN2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDNAN3 DNAN2 A_N DNAN3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDNAN4 DNAN3 A_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Clear the low rail in standby, gated by the held high rail and MODE
XKY1 Y Y_N KY VSS sg13_lv_nmos w=0.3u l=0.13u
XKY2 KY MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XKN1 Y_N Y KN VSS sg13_lv_nmos w=0.3u l=0.13u
XKN2 KN MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
