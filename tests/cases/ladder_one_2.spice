* ladder_one_2, written by knownpad.ladder: uniform RC ladder of 2 T sections driven from one end, 2000 ohm and 0.25 pF in all
* the first port is the driving point and the others are the sinks
.subckt ladder_one_2 in
+ g1
+ g2
R1 in g1 500
R2 g1 j1 500
R3 j1 g2 500
R4 g2 far 500
C1 g1 0 1.25e-13
C2 g2 0 1.25e-13
.ends
