* knownpad_pair places knownpad_strap twice, knownpad_bank places knownpad_pair twice
.SUBCKT knownpad_strap P N
RI1 P N sky130_fd_pr__res_generic_m1 W=0.26 L=2
.ENDS knownpad_strap

.SUBCKT knownpad_pair A B C
Xleft A B knownpad_strap
Xright B C knownpad_strap
.ENDS knownpad_pair

.SUBCKT knownpad_bank A B C D E
Xlow A B C knownpad_pair
Xhigh C D E knownpad_pair
.ENDS knownpad_bank
