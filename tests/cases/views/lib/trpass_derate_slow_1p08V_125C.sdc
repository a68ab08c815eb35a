# case of a derate file for the view tests
set_timing_derate -late -cell_delay 1.21 [get_lib_cells trpass_slow_1p08V_125C/xor2_dual_1]
