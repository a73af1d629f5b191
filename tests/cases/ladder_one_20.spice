* ladder_one_20, written by knownpad.ladder: uniform RC ladder of 20 T sections driven from one end, 2000 ohm and 0.25 pF in all
* the first port is the driving point and the others are the sinks
.subckt ladder_one_20 in
+ g1
+ g2
+ g3
+ g4
+ g5
+ g6
+ g7
+ g8
+ g9
+ g10
+ g11
+ g12
+ g13
+ g14
+ g15
+ g16
+ g17
+ g18
+ g19
+ g20
R1 in g1 50
R2 g1 j1 50
R3 j1 g2 50
R4 g2 j2 50
R5 j2 g3 50
R6 g3 j3 50
R7 j3 g4 50
R8 g4 j4 50
R9 j4 g5 50
R10 g5 j5 50
R11 j5 g6 50
R12 g6 j6 50
R13 j6 g7 50
R14 g7 j7 50
R15 j7 g8 50
R16 g8 j8 50
R17 j8 g9 50
R18 g9 j9 50
R19 j9 g10 50
R20 g10 j10 50
R21 j10 g11 50
R22 g11 j11 50
R23 j11 g12 50
R24 g12 j12 50
R25 j12 g13 50
R26 g13 j13 50
R27 j13 g14 50
R28 g14 j14 50
R29 j14 g15 50
R30 g15 j15 50
R31 j15 g16 50
R32 g16 j16 50
R33 j16 g17 50
R34 g17 j17 50
R35 j17 g18 50
R36 g18 j18 50
R37 j18 g19 50
R38 g19 j19 50
R39 j19 g20 50
R40 g20 far 50
C1 g1 0 1.25e-14
C2 g2 0 1.25e-14
C3 g3 0 1.25e-14
C4 g4 0 1.25e-14
C5 g5 0 1.25e-14
C6 g6 0 1.25e-14
C7 g7 0 1.25e-14
C8 g8 0 1.25e-14
C9 g9 0 1.25e-14
C10 g10 0 1.25e-14
C11 g11 0 1.25e-14
C12 g12 0 1.25e-14
C13 g13 0 1.25e-14
C14 g14 0 1.25e-14
C15 g15 0 1.25e-14
C16 g16 0 1.25e-14
C17 g17 0 1.25e-14
C18 g18 0 1.25e-14
C19 g19 0 1.25e-14
C20 g20 0 1.25e-14
.ends
