xor2_cpl_1 output inverter switching level
.include corner.spice
.include cell.spice

VDD vdd 0 {vdd}
VIN in 0 0
X1 out in vdd 0 xor2_cpl_1_outinv

.dc VIN 0 {vdd} 0.5m
.meas dc vm find v(in) when v(out)=v(in)

.control
set num_threads=1
run
quit
.endc
.end
