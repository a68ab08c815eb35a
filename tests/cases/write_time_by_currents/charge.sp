write time by currents: charge drawn from the A net over its swing, and the driver's ramp
* Each piece of the A net is stepped from VDD to the end level. Its charge is
* the integral over the window less the DC current at the window's end times
* its length. The driver's output is held at VDD while its input ramps as in
* the write-margin bench.
.include corner.spice
.include params.spice
.include sg13g2_stdcell.spice
.include cell.spice

VDD vdd 0 {vdd}
VB b 0 {vdd}
VBN b_n 0 0
VAN a_n 0 0

* WATCHED CELL
VW a_w 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tfall} {vend})
XW a_w a_n b b_n x_w x_n_w vdd 0 xor2_cpl_1 d_pass={d_pass_watched} d_restorer={d_restorer}
XLW0 lw0 x_w vdd 0 sg13g2_inv_1
XLW1 lw1 x_w vdd 0 sg13g2_inv_1
XLW2 lw2 x_n_w vdd 0 sg13g2_inv_1
XLW3 lw3 x_n_w vdd 0 sg13g2_inv_1

* FAN-OUT COPY
VC a_c 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tfall} {vend})
XC a_c a_n b b_n x_c x_n_c vdd 0 xor2_cpl_1 d_pass={d_pass_copy} d_restorer={d_restorer}
XLC0 lc0 x_c vdd 0 sg13g2_inv_1
XLC1 lc1 x_c vdd 0 sg13g2_inv_1
XLC2 lc2 x_n_c vdd 0 sg13g2_inv_1
XLC3 lc3 x_n_c vdd 0 sg13g2_inv_1

* DRIVER OUTPUT, INPUT AT VDD
VD a_d 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tfall} {vend})
VGD in_d 0 {vdd+d_driver}
XD a_d in_d vdd 0 sg13g2_inv_1

* COMPLEMENT INVERTER INPUT, OUTPUT LOW
VI a_i 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tfall} {vend})
VIO a_n_i 0 0
XI a_n_i a_i vdd 0 sg13g2_inv_1

* DRIVER INPUT RAMP
VRIN in_r 0 pwl(0 {d_driver} {tstep} {d_driver} {tstep+tramp} {vdd+d_driver})
VR a_r 0 {vdd}
XR a_r in_r vdd 0 sg13g2_inv_1

.tran {tmax} {tstop}
.meas tran q_watched integ i(VW) from={tstep} to={twindow}
.meas tran i_watched find i(VW) at={twindow}
.meas tran q_copy integ i(VC) from={tstep} to={twindow}
.meas tran i_copy find i(VC) at={twindow}
.meas tran q_driver integ i(VD) from={tstep} to={twindow}
.meas tran i_driver find i(VD) at={twindow}
.meas tran q_complement integ i(VI) from={tstep} to={twindow}
.meas tran i_complement find i(VI) at={twindow}
.meas tran q_ramp integ i(VR) from={tstep} to={tstep+tramp}
.meas tran i_ramp find i(VR) at={tstep+tramp+tsettle}

.control
set num_threads=1
run
quit
.endc
.end
