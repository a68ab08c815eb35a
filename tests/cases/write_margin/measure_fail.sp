measure that cannot be met
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.tran 10p 2n
.meas tran tgood when v(b)=0.5 rise=1
.meas tran tbad when v(b)=2 rise=1
.control
set num_threads=1
run
quit
.endc
.end
