* Every pin is driven through an inverter, so each ideal source carries the
* inverse of the wanted pin level. With chain=1 the complement rails are made
* from the true rails by a further inverter, as at a block input.

* IDEAL SOURCES
VAIN a_in 0 pwl(0 {vdd*(1-a0)} {tedge} {vdd*(1-a0)} {tedge+tramp} {vdd*(1-a1)})
VBIN b_in 0 pwl(0 {vdd*(1-b0)} {tedge} {vdd*(1-b0)} {tedge+tramp} {vdd*(1-b1)})

* TRUE RAILS
XDA a a_in vdd 0 sg13g2_inv_1_off dn={d_drv_a}
XDB b b_in vdd 0 sg13g2_inv_1

* COMPLEMENT RAILS
.if (chain == 1)
XDAN a_n a vdd 0 sg13g2_inv_1_off dn={d_drv_an}
XDBN b_n b vdd 0 sg13g2_inv_1
.else
VANIN an_in 0 pwl(0 {vdd*a0} {tedge} {vdd*a0} {tedge+tramp} {vdd*a1})
VBNIN bn_in 0 pwl(0 {vdd*b0} {tedge} {vdd*b0} {tedge+tramp} {vdd*b1})
XDAN a_n an_in vdd 0 sg13g2_inv_1_off dn={d_drv_an}
XDBN b_n bn_in vdd 0 sg13g2_inv_1
.endif
