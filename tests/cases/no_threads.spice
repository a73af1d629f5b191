rc without a thread count
V1 a 0 1
R1 a b 1k
C1 b 0 1p
.control
tran 10p 1n
write rc.raw v(a) v(b)
.endc
.end
