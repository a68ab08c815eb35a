write-margin bench: pin and pass node levels for one static input vector
.include corner.spice
.include case.spice
.include sg13g2_stdcell.spice
.include cell.spice
.include dut.spice

VDD vdd 0 {vdd}

.op

.control
set num_threads=1
run
print all
quit
.endc
.end
