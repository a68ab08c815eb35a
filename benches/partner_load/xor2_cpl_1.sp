xor2_cpl_1 output delays against the load on the partner rail X_N
.lib cornerMOSlv.lib mos_tt
.include xor2_cpl_1.spice
.param vdd=1.2
.temp 25

VDD vdd 0 {vdd}
VB b 0 {vdd}
VBN b_n 0 0
VA a 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
VAN a_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd})
X1 a a_n b b_n x x_n vdd 0 xor2_cpl_1
CX x 0 1f
CXN x_n 0 1f

* With B high, A rising makes X fall and X_N rise.
.control
set num_threads=1
foreach load 1f 100f 300f
  alter CXN $load
  tran 1p 7n
  meas tran x_fall trig v(a) val=0.6 rise=1 targ v(x) val=0.6 fall=1
  meas tran x_rise trig v(a) val=0.6 fall=1 targ v(x) val=0.6 rise=1
  meas tran xn_rise trig v(a) val=0.6 rise=1 targ v(x_n) val=0.6 rise=1
  meas tran xn_fall trig v(a) val=0.6 fall=1 targ v(x_n) val=0.6 fall=1
  echo "load_xn = $load"
  print x_fall x_rise xn_rise xn_fall
end
quit
.endc
.end
