* ladder_both_5, written by knownpad.ladder: uniform RC ladder of 5 T sections driven from both ends, 2000 ohm and 0.25 pF in all
* the first port is the driving point and the others are the sinks
.subckt ladder_both_5 in
+ g1
+ g2
+ g3
+ g4
+ g5
R1 in g1 200
R2 g1 j1 200
R3 j1 g2 200
R4 g2 j2 200
R5 j2 g3 200
R6 g3 j3 200
R7 j3 g4 200
R8 g4 j4 200
R9 j4 g5 200
R10 g5 in 200
C1 g1 0 5.0000000000000002e-14
C2 g2 0 5.0000000000000002e-14
C3 g3 0 5.0000000000000002e-14
C4 g4 0 5.0000000000000002e-14
C5 g5 0 5.0000000000000002e-14
.ends
