* PAL cores tried while settling the 1.2 V circuit, kept for the sizing bench

* each discharge device in series with an NMOS gated by the opposite output
.subckt conditional_discharge A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PC VSS sg13_lv_nmos w=0.5u l=0.13u
XDY Y A dy VSS sg13_lv_nmos w=0.3u l=0.13u
XGY dy Y_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDN Y_N A_N dn VSS sg13_lv_nmos w=0.3u l=0.13u
XGN dn Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends

* cross-coupled NMOS from each rail to VSS in place of the input-gated discharge
.subckt cross_coupled_discharge A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PC VSS sg13_lv_nmos w=0.5u l=0.13u
XGY Y Y_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGN Y_N Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends

* a 0.15 um NMOS from each rail to PC, gated by the rail's own false input, and the conditional discharge
.subckt clock_reset A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PC VSS sg13_lv_nmos w=0.5u l=0.13u
XDY Y A dy VSS sg13_lv_nmos w=0.3u l=0.13u
XGY dy Y_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDN Y_N A_N dn VSS sg13_lv_nmos w=0.3u l=0.13u
XGN dn Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRY Y A PC VSS sg13_lv_nmos w=0.15u l=0.13u
XRN Y_N A_N PC VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

* a 0.3 um NMOS from each rail to PC as above, and cross-coupled 0.15 um NMOS to VSS
.subckt clock_reset_cross_coupled A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PC VSS sg13_lv_nmos w=0.5u l=0.13u
XRY Y A PC VSS sg13_lv_nmos w=0.3u l=0.13u
XRN Y_N A_N PC VSS sg13_lv_nmos w=0.3u l=0.13u
XGY Y Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XGN Y_N Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

* the conditional discharge and a 0.15 um by 0.6 um discharge device on each rail
.subckt conditional_long_l060 A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PC VSS sg13_lv_nmos w=0.5u l=0.13u
XDY Y A dy VSS sg13_lv_nmos w=0.3u l=0.13u
XGY dy Y_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDN Y_N A_N dn VSS sg13_lv_nmos w=0.3u l=0.13u
XGN dn Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XUY Y A VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XUN Y_N A_N VSS VSS sg13_lv_nmos w=0.15u l=0.6u
.ends

* the conditional discharge and a 0.15 um by 1.0 um discharge device on each rail
.subckt conditional_long_l100 A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PC VSS sg13_lv_nmos w=0.5u l=0.13u
XDY Y A dy VSS sg13_lv_nmos w=0.3u l=0.13u
XGY dy Y_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDN Y_N A_N dn VSS sg13_lv_nmos w=0.3u l=0.13u
XGN dn Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XUY Y A VSS VSS sg13_lv_nmos w=0.15u l=1.0u
XUN Y_N A_N VSS VSS sg13_lv_nmos w=0.15u l=1.0u
.ends

* each discharge path two series 0.15 um NMOS gated by the same input
.subckt stacked_discharge_2 A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PC VSS sg13_lv_nmos w=0.5u l=0.13u
XUuy0 Y A uy1 VSS sg13_lv_nmos w=0.15u l=0.13u
XUuy1 uy1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XUun0 Y_N A_N un1 VSS sg13_lv_nmos w=0.15u l=0.13u
XUun1 un1 A_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

* each discharge path three series 0.15 um NMOS gated by the same input
.subckt stacked_discharge_3 A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PC VSS sg13_lv_nmos w=0.5u l=0.13u
XUuy0 Y A uy1 VSS sg13_lv_nmos w=0.15u l=0.13u
XUuy1 uy1 A uy2 VSS sg13_lv_nmos w=0.15u l=0.13u
XUuy2 uy2 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XUun0 Y_N A_N un1 VSS sg13_lv_nmos w=0.15u l=0.13u
XUun1 un1 A_N un2 VSS sg13_lv_nmos w=0.15u l=0.13u
XUun2 un2 A_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

* each discharge path four series 0.15 um NMOS gated by the same input
.subckt stacked_discharge_4 A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XPN Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XNN Y_N A PC VSS sg13_lv_nmos w=0.5u l=0.13u
XUuy0 Y A uy1 VSS sg13_lv_nmos w=0.15u l=0.13u
XUuy1 uy1 A uy2 VSS sg13_lv_nmos w=0.15u l=0.13u
XUuy2 uy2 A uy3 VSS sg13_lv_nmos w=0.15u l=0.13u
XUun0 Y_N A_N un1 VSS sg13_lv_nmos w=0.15u l=0.13u
XUun1 un1 A_N un2 VSS sg13_lv_nmos w=0.15u l=0.13u
XUun2 un2 A_N un3 VSS sg13_lv_nmos w=0.15u l=0.13u
XUuy3 uy3 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XUun3 un3 A_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
