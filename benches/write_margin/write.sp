write-margin bench: write through the pass path, one input transition
* dut.spice holds the drivers, the cell, its loads, the fan-out copies and
* the measures of the fought node, the driver input and the outputs
.include corner.spice
.include case.spice
.include sg13g2_stdcell.spice
.include cell.spice
.include dut.spice

VDD vdd 0 {vdd}

.tran 5p {tstop}

.control
set num_threads=1
run
quit
.endc
.end
