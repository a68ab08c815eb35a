.SUBCKT instance_devices A A_N B B_N X X_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O X_N:O VDD:B VSS:B
XMN0 N_X B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN1 N_X B_N A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN2 N_XN B A_N VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMN3 N_XN B_N A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMP0 N_X N_XN VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
XMP1 N_XN N_X VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
XMN4 X N_X VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMP2 X N_X VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMN5 X_N N_XN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMP3 X_N N_XN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
