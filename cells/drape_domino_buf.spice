* Footed domino buffer, Y = CLK & A, reset while CLK = 0
.subckt drape_domino_buf A CLK Y VDD VSS
XPC X CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPK X Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNA X A F VSS sg13_lv_nmos w=0.74u l=0.13u
XNC F CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPY Y X VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XNY Y X VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
