* two RC sections of 500 ohm and 0.5 pF, the driving point a and sinks s1 and s2
.subckt two a s1 s2
R1 a s1 500
C1 s1 0 0.5p
R2 s1 s2 500
C2 s2 0 0.5p
.ends
