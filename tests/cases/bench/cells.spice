* Chain bench port cases
.subckt pal_inv A A_N Y Y_N PC VDD VSS
XP Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
.ends

.SUBCKT LPAL_INV A A_N MODE MODE_N
+ Y Y_N PC
+ VDD VSS wp=1u
XP Y Y_N PC VDD sg13_lv_pmos w=wp l=0.13u
.ends
