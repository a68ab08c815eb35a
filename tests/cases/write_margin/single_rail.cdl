* B selects the single-rail pins A or C onto N_X and the other onto N_XN, held by cross-coupled restorers
.SUBCKT mux2_cpl_1 A B B_N C X X_N VDD VSS
*.PININFO A:I B:I B_N:I C:I X:O X_N:O VDD:B VSS:B
MN0 N_X B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 N_X B_N C VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 N_XN B C VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 N_XN B_N A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 N_X N_XN VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MP1 N_XN N_X VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MN4 X N_X VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 X N_X VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN5 X_N N_XN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 X_N N_XN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
