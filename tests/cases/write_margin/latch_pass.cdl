* Pass devices write the output ports X and X_N directly, held by a latch of two cross-coupled inverters
.SUBCKT latch_pass_1 A A_N B B_N X X_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O X_N:O VDD:B VSS:B
MN0 X B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 X B_N A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 X_N B A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 X_N B_N A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 X_N X VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 X_N X VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MN5 X X_N VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP5 X X_N VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
.ENDS
