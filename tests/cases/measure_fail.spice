rc with a measurement out of range
V1 a 0 1
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 10p 1n
meas tran late when v(b)=5 rise=1
write rc.raw v(a) v(b)
.endc
.end
