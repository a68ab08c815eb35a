.SUBCKT xor2_case_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* input inverters
MN0 A_N A VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP0 A_N A VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MN1 B_N B VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP1 B_N B VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* pull-down, X to n1 through A or B_N, n1 to VSS through A_N or B; MN4 is two devices (m=2)
MN2 X A n1 VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN3 X B_N n1 VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN4 n1 A_N VSS VSS sg13_lv_nmos m=2 w=0.70u l=0.13u ng=1
MN5 n1 B VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
* pull-up, VDD to p1 through A or B, p1 to X through A_N or B_N
MP2 p1 A VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MP3 p1 B VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MP4 X A_N p1 VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MP5 X B_N p1 VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
.ENDS
