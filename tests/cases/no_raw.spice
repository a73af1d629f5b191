rc that writes no raw file
V1 a 0 1
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 10p 1n
.endc
.end
