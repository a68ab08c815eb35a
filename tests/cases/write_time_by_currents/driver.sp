write time by currents: pull-down current of the inv_1 driver against its output voltage
* The pull-down offset is applied at the input, so the pMOS sees it as well.
* With its gate within 40 mV of VDD the pMOS is off and adds nothing here.
.include corner.spice
.include params.spice
.include sg13g2_stdcell.spice

VDD vdd 0 {vdd}
VIN in 0 {vdd+d_driver}
VOUT out 0 {vdd}
XD out in vdd 0 sg13g2_inv_1

.dc VOUT 0 {vdd} {vstep}
.meas dc i_mid find i(VOUT) at={vdd/2}

.control
set num_threads=1
run
wrdata driver.txt i(VOUT)
quit
.endc
.end
