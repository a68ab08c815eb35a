# case of a derate file for the view tests
set_timing_derate -late -cell_delay 1.12 [get_lib_cells trpass_typ_1p20V_25C/xor2_dual_1]
