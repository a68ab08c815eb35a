* inv_weak_case_1: a strong nMOS and a weak pMOS, so X rises far slower than it falls
.subckt inv_weak_case_1 A X VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=1.48u l=0.13u
X1 X A VDD VDD sg13_lv_pmos w=0.30u l=0.39u
.ends
