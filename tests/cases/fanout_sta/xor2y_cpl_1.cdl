* Made-up case: xor2_cpl_1 with a further output Y, an inverter on X
.SUBCKT xor2y_cpl_1 A A_N B B_N X X_N Y VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O X_N:O Y:O VDD:B VSS:B
MN0 N_X B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 N_X B_N A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 N_XN B A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 N_XN B_N A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 N_X N_XN VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MP1 N_XN N_X VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MN4 X N_X VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 X N_X VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN5 X_N N_XN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 X_N N_XN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN6 Y X VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
