* stuck_case_1: an inverter whose nMOS drain is left open, so X never falls
.subckt stuck_case_1 A X VDD VSS
X0 open A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
