* Two pass levels: B steers A or A_N onto N1 and N1N, then C steers N1 or N1N onto N2 and N2N
.SUBCKT pass_chain_1 A A_N B B_N C C_N X X_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I X:O X_N:O VDD:B VSS:B
MN0 N1 B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 N1 B_N A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 N1N B A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 N1N B_N A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 N2 C N1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN5 N2 C_N N1N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN6 N2N C N1N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN7 N2N C_N N1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 N1 N1N VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MP1 N1N N1 VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MP2 N2 N2N VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MP3 N2N N2 VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MN8 X N2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 X N2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN9 X_N N2N VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5 X_N N2N VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
