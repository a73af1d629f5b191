resistor with an unknown parameter
V1 a 0 1
R1 a b 1k colour=red
C1 b 0 1p
.control
set num_threads=1
tran 10p 1n
write rc.raw v(a) v(b)
.endc
.end
