* ladder_both_1, written by knownpad.ladder: uniform RC ladder of 1 T sections driven from both ends, 2000 ohm and 0.25 pF in all
* the first port is the driving point and the others are the sinks
.subckt ladder_both_1 in
+ g1
R1 in g1 1000
R2 g1 in 1000
C1 g1 0 2.4999999999999999e-13
.ends
