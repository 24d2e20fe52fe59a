* LPAL inverter with the PMOS mode switch, drawn as a case but not a library cell
.subckt lpal_inv_pmos_head_vpc A A_N MODE Y Y_N VPC VDD VSS
XHP PCI MODE VPC VDD sg13_lv_pmos w=1.0u l=0.13u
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
.ends
