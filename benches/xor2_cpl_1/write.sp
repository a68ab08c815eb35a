xor2_cpl_1 write through the pass path, one input transition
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

* FAN-OUT COPIES ON THE SAME DRIVERS
.include copies.spice

* PROBES
Bfought fought 0 v='fsel*v(x1.n_x)+(1-fsel)*v(x1.n_xn)'
Bother other 0 v='fsel*v(x1.n_xn)+(1-fsel)*v(x1.n_x)'
Bpin pin 0 v='sel_a*v(a)+sel_an*v(a_n)+sel_b*v(b)+sel_bn*v(b_n)'

.tran 5p {tstop}
.meas tran vlow min v(fought) from={tedge} to={tstop}
.meas tran tpin when v(pin)={vdd/2} cross=1 td={tedge}
.meas tran tflip when v(fought)={vm} fall=1 td={tedge}
.meas tran trestore when v(other)={0.9*vdd} rise=1 td={tedge}
.meas tran vfought find v(fought) at={tstop-1e-11}
.meas tran vx find v(x) at={tstop-1e-11}
.meas tran vxn find v(x_n) at={tstop-1e-11}

.control
set num_threads=1
run
quit
.endc
.end
