* N_Y takes A through MN0 when B is high and A_N through MN1 when C is high, so B = C = 1 drives it to both levels
.SUBCKT both_levels_1 A A_N B C Y VDD VSS
*.PININFO A:I A_N:I B:I C:I Y:O VDD:B VSS:B
MN0 N_Y B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 N_Y C A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 Y N_Y VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 Y N_Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
