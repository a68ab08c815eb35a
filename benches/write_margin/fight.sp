write-margin bench: static fight with the fought holder held fully on
* cell.spice ties the gate of the fought holder to the far supply (plus its
* offset), so the pass path pulls against it with no help from the other node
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
print v(fought)
quit
.endc
.end
