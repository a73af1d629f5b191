pin capacitance of a capacitor, a resistor, a series RC with its pole in the band and one with its pole below it
VPX x 0 DC 0 AC 0
CX x 0 1p
VPR r 0 DC 0 AC 0
RR r 0 10k
VPS s 0 DC 0 AC 0
RS s m 10k
CS m 0 1p
VPL l 0 DC 0 AC 0
RL l n 1g
CL n 0 1p
.control
set num_threads=1
alter @VPX[acmag] = 1
alter @VPX[dc] = 0
ac dec 1 1e3 1e7
write ac_X_0.raw i(VPX)
destroy all
alter @VPX[dc] = 1.8
ac dec 1 1e3 1e7
write ac_X_1.raw i(VPX)
destroy all
alter @VPX[acmag] = 0
alter @VPR[acmag] = 1
alter @VPR[dc] = 0
ac dec 1 1e3 1e7
write ac_R_0.raw i(VPR)
destroy all
alter @VPR[dc] = 1.8
ac dec 1 1e3 1e7
write ac_R_1.raw i(VPR)
destroy all
alter @VPR[acmag] = 0
alter @VPS[acmag] = 1
alter @VPS[dc] = 0
ac dec 1 1e3 1e7
write ac_S_0.raw i(VPS)
destroy all
alter @VPS[dc] = 1.8
ac dec 1 1e3 1e7
write ac_S_1.raw i(VPS)
destroy all
alter @VPS[acmag] = 0
alter @VPL[acmag] = 1
alter @VPL[dc] = 0
ac dec 1 1e3 1e7
write ac_L_0.raw i(VPL)
destroy all
alter @VPL[dc] = 1.8
ac dec 1 1e3 1e7
write ac_L_1.raw i(VPL)
destroy all
alter @VPL[acmag] = 0
.endc
.end
