include that does not exist
.include nofile.spice
V1 a 0 1
R1 a 0 1k
.op
.control
set num_threads=1
run
print v(a)
quit
.endc
.end
