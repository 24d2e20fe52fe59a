* LPAL dual-rail inverter, PAL core behind a transmission-gate mode switch, standby clamp on each rail
.subckt drape_lpal_inv A A_N MODE MODE_N Y Y_N PC VDD VSS
XHP PCI MODE PC VDD sg13_lv_pmos w=1.0u l=0.13u
XHN PCI MODE_N PC VSS sg13_lv_nmos w=1.0u l=0.13u
XPY Y Y_N PCI VDD sg13_lv_pmos w=0.8u l=0.13u
XPN Y_N Y PCI VDD sg13_lv_pmos w=0.8u l=0.13u
XNY Y A_N PCI VSS sg13_lv_nmos w=0.8u l=0.13u
XNN Y_N A PCI VSS sg13_lv_nmos w=0.8u l=0.13u
XDY1 Y A DY1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDY2 DY1 A DY2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDY3 DY2 A DY3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDY4 DY3 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDN1 Y_N A_N DN1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDN2 DN1 A_N DN2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDN3 DN2 A_N DN3 VSS sg13_lv_nmos w=0.3u l=0.13u
XDN4 DN3 A_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Clear the low rail in standby, gated by the held high rail and MODE
XKY1 Y Y_N KY VSS sg13_lv_nmos w=0.3u l=0.13u
XKY2 KY MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XKN1 Y_N Y KN VSS sg13_lv_nmos w=0.3u l=0.13u
XKN2 KN MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
