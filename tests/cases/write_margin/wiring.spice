* wiring capacitance case: two subcircuits in the style of Magic's extraction
.subckt other A Y VDD VSS
Cw0 A Y 1e-15
.ends
.subckt wiring_case_1 A Y VDD VSS
X0 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Rw0 n1 n1__a_10_20t0 12.5
Cw0 n1__a_10_20t0 VSS 0.5f
Cw1 n1 A__label1xt0 2e-16
Cw2 n1__a_10_20t0 n1 0.1f
Cw3 A Y 300a
Cw4 Y VDD__label2xn0 4.0e-16
.ends
