xor2_cpl_1 pin and pass node levels for one static input vector
.include corner.spice
.include case.spice
.include sg13g2_stdcell.spice
.include cell.spice
.include drivers.spice

VDD vdd 0 {vdd}
X1 a a_n b b_n x x_n vdd 0 xor2_cpl_1

* LOADS
XLX0 lx0 x vdd 0 sg13g2_inv_1
XLX1 lx1 x vdd 0 sg13g2_inv_1
XLXN0 lxn0 x_n vdd 0 sg13g2_inv_1
XLXN1 lxn1 x_n vdd 0 sg13g2_inv_1

.op

.control
set num_threads=1
run
print v(a) v(a_n) v(b) v(b_n) v(x1.n_x) v(x1.n_xn) v(x) v(x_n)
quit
.endc
.end
