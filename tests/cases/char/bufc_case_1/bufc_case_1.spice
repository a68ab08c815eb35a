* bufc_case_1: buf_case_1 with 20 fF on A, 50 fF on the inner node and 2 Mohm across the supplies
.subckt bufc_case_1 A X VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 A VSS 20f
C1 n1 VSS 50f
R0 VDD VSS 2meg
.ends
