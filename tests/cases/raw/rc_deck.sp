* RC testbench for the raw reader
V1 in 0 PULSE(0 1.8 100p 100p 100p 1n 2n)
R1 in out 1k
C1 out 0 100f

.control
set filetype=binary
set appendwrite
tran 1p 1n
write out.raw v(in) v(out)
meas tran tcross when v(out)=0.9 rise=1
alter R1 2k
tran 1p 1n
write out.raw v(in) v(out) i(v1)
op
write out.raw v(in) v(out) i(v1)
.endc
.end
