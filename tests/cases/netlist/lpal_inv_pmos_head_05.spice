* LPAL inverter probe of the issue, PMOS mode switch with 0.5 um pair and pass, not a library cell
.subckt lpal_inv_pmos_head_05 A A_N MODE Y Y_N VPC VDD VSS
XH PCI MODE VPC VDD sg13_lv_pmos w=1.0u l=0.13u
XPY Y Y_N PCI VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PCI VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PCI VSS sg13_lv_nmos w=0.5u l=0.13u
XDY Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDN Y_N A_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
