rc step and capacitor admittance
V1 a 0 PWL(0 0 1n 0 1.001n 1)
R1 a b 1k
C1 b 0 1p
V2 c 0 DC 0 AC 1
C2 c 0 1p
.control
set num_threads=1
tran 10p 10n 0 10p
write rc.raw v(a) v(b)
set filetype=ascii
write rc_ascii.raw v(a) v(b)
set filetype=binary
ac dec 10 1meg 1g
write ac.raw v(c) i(v2)
.endc
.end
