* xor2_cpl_1 written in the style of a Magic extraction: net pieces carry __ suffixes
.subckt xor2_cpl_1 A A_N B B_N X X_N VDD VSS
X0 VDD__p0 n_x n_xn__d0 VDD__w sg13_lv_pmos w=0.2u l=0.13u
X1 VDD__p1 n_xn n_x__d0 VDD__w sg13_lv_pmos w=0.2u l=0.13u
X2 n_xn__d1 B_N__g A__s0 VSS__w sg13_lv_nmos w=0.74u l=0.13u
X3 A__s0 B__g n_x__d1 VSS__w sg13_lv_nmos w=0.74u l=0.13u
X4 A_N__s1 B_N__g n_x__d2 VSS__w sg13_lv_nmos w=0.74u l=0.13u
X5 n_xn__d2 B__g A_N__s1 VSS__w sg13_lv_nmos w=0.74u l=0.13u
X6 X__o0 n_x VSS__s2 VSS__w sg13_lv_nmos w=0.74u l=0.13u
X7 X__o1 n_x VDD__s3 VDD__w sg13_lv_pmos w=0.56u l=0.13u
X8 VDD__s4 n_x X__o1 VDD__w sg13_lv_pmos w=0.56u l=0.13u
X9 X_N__o2 n_xn VSS__s5 VSS__w sg13_lv_nmos w=0.74u l=0.13u
X10 X_N__o3 n_xn VDD__s6 VDD__w sg13_lv_pmos w=1.12u l=0.13u
Rw0 A A__s0 9.65
C0 n_x VSS 0.8f
.ends xor2_cpl_1
