xor2_cpl_1 static fight with the fought restorer held fully on
* cell.spice ties the gate of the fought restorer to VSS (plus its offset),
* so the pass path pulls against the restorer with no help from the other node
.include corner.spice
.include case.spice
.include sg13g2_stdcell.spice
.include cell.spice
.include drivers.spice

VDD vdd 0 {vdd}
X1 a a_n b b_n x x_n vdd 0 xor2_cpl_1
Bfought fought 0 v='fsel*v(x1.n_x)+(1-fsel)*v(x1.n_xn)'

.op

.control
set num_threads=1
run
print v(fought) v(a) v(a_n)
quit
.endc
.end
