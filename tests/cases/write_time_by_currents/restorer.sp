write time by currents: current of one held-on restorer through its pass device into A
* N_XN is held at 0 V, so the restorer gate sits at its offset alone. The
* watched cell has the weaker pass device and each copy the stronger one.
.include corner.spice
.include params.spice

VDD vdd 0 {vdd}
VA a 0 {vdd}

* WATCHED CELL
VMW a a_w 0
VPW pass_w 0 {vdd+d_pass_watched}
VRW restorer_w 0 {d_restorer}
XPASSW n_x_w pass_w a_w 0 sg13_lv_nmos w={w_pass} l={l_pass} ng={ng_pass} m={m_pass}
XRESTW n_x_w restorer_w vdd vdd sg13_lv_pmos w={w_restorer} l={l_restorer} ng={ng_restorer} m={m_restorer}

* FAN-OUT COPY
VMC a a_c 0
VPC pass_c 0 {vdd+d_pass_copy}
VRC restorer_c 0 {d_restorer}
XPASSC n_x_c pass_c a_c 0 sg13_lv_nmos w={w_pass} l={l_pass} ng={ng_pass} m={m_pass}
XRESTC n_x_c restorer_c vdd vdd sg13_lv_pmos w={w_restorer} l={l_restorer} ng={ng_restorer} m={m_restorer}

* OUTPUT INVERTER ON N_X
* Its input rides on the A sweep, which gives its switching level Vm.
XINVN x a 0 0 sg13_lv_nmos w={w_inverter_n} l={l_inverter_n} ng={ng_inverter_n} m={m_inverter_n}
XINVP x a vdd vdd sg13_lv_pmos w={w_inverter_p} l={l_inverter_p} ng={ng_inverter_p} m={m_inverter_p}

.dc VA 0 {vstop} {vstep}
.meas dc vm find v(a) when v(x)=v(a)
.meas dc i_watched find i(VMW) at={vdd/4}
.meas dc i_copy find i(VMC) at={vdd/4}

.control
set num_threads=1
run
wrdata restorer.txt i(VMW) i(VMC) v(n_x_w) v(n_x_c)
quit
.endc
.end
