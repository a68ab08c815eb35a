write-margin bench: switching level of the inverter on the fought node
.include corner.spice
.include cell.spice

VDD vdd 0 {vdd}
VIN in 0 0
X1 out in vdd 0 node_inverter

.dc VIN 0 {vdd} 0.5m
.meas dc vm find v(in) when v(out)=v(in)

.control
set num_threads=1
run
quit
.endc
.end
