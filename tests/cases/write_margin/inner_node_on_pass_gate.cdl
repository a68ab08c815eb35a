.SUBCKT inner_node_on_pass_gate A A_N B X VDD VSS
*.PININFO A:I A_N:I B:I X:O VDD:B VSS:B
MN6 B_I B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP6 B_I B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN0 N_X B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 N_X B_I A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 X N_X VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 X N_X VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
