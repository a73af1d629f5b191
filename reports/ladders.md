# Effective resistance and reduced models of uniform RC ladders

Each ladder of the fixed list in knownpad/ladder.py has n T sections, 2 kohm and 0.25 pF in all, and is driven from one end or from both ends, which is how a wide gate is contacted. The effective resistance R_eff = -y2/y1^2 comes from the moments fitted to an AC sweep in ngspice. The discrete closed form is Rg/3 (1 + 1/2n^2) from one end and Rg/12 (1 + 2/n^2) from both ends, so it tends to the distributed gate's Rg/3 and Rg/12 (Implementation Technology, Sections 6.2.2.5 and 6.2.3.2).

Made by `make ladders (python -m knownpad.reduction reports/ladders.md)`.

| n | drive | R_eff (AC fit) | discrete closed form | Rg/3 or Rg/12 | pi against exact | pi against OpenSTA | worst sink, 0.1 Rg | worst sink, Rg | worst sink, 4 Rg |
|---|---|---|---|---|---|---|---|---|---|
| 1 | one | 1000 ohm | 1000 ohm | 666.667 ohm | -0.00032 % (r_pi) | +0.00032 % (r_pi) | +3.6e-05 % (0.00) | +6.7e-05 % (0.00) | +2.2e-05 % (0.00) |
| 2 | one | 750 ohm | 750 ohm | 666.667 ohm | -0.00055 % (c_near) | +0.00055 % (c_near) | +9 % (1.81) | +1 % (0.20) | +0.0049 % (0.00) |
| 5 | one | 680 ohm | 680 ohm | 666.667 ohm | -0.00026 % (c_near) | +0.00024 % (c_near) | -48 % (5.34) | +1.2 % (0.23) | +0.0027 % (0.00) |
| 20 | one | 667.5 ohm | 667.5 ohm | 666.667 ohm | -0.00023 % (c_near) | +0.00023 % (c_near) | -43 % (5.41) | +0.98 % (0.20) | +0.0022 % (0.00) |
| 200 | one | 666.675 ohm | 666.675 ohm | 666.667 ohm | -0.00024 % (c_near) | +0.00023 % (c_near) | -38 % (6.22) | +0.97 % (0.19) | +0.0031 % (0.00) |
| 1 | both | 500 ohm | 500 ohm | 166.667 ohm | -0.00032 % (r_pi) | +1e+02 % (r_pi) | +5.3e-05 % (0.00) | +4.4e-05 % (0.00) | +1e-05 % (0.00) |
| 2 | both | 250 ohm | 250 ohm | 166.667 ohm | -5.2e-06 % (r_pi) | +2.7e+02 % (r_pi) | +1.1e-06 % (0.00) | +3.6e-07 % (0.00) | +7.7e-08 % (0.00) |
| 5 | both | 180 ohm | 180 ohm | 166.667 ohm | -6.3e-06 % (c_near) | +3.1e+02 % (r_pi) | +7.5 % (1.48) | +0.0041 % (0.00) | +8.1e-05 % (0.00) |
| 20 | both | 167.5 ohm | 167.5 ohm | 166.667 ohm | -3.7e-06 % (c_near) | +3e+02 % (r_pi) | +5.4 % (1.07) | +0.0023 % (0.00) | +4.5e-05 % (0.00) |
| 200 | both | 166.675 ohm | 166.675 ohm | 166.667 ohm | -1.2e-05 % (c_near) | +3e+02 % (r_pi) | +6 % (1.18) | +0.003 % (0.00) | +4.7e-05 % (0.00) |

A sink column gives the worst sink's delay error of the reduced model against the full ladder and, in parentheses, its share of 5 % or 2 ps, whichever is larger. A share above 1 is a miss.

12 checks miss, and each stands in signoff/pending:

- reduce:ladder_one_2:delay-200ohm: sink g1 misses the full ladder by +7.52 ps of 83.3 ps through 200 ohm
- reduce:ladder_one_5:delay-200ohm: sink g1 misses the full ladder by -10.67 ps of 22.4 ps through 200 ohm
- reduce:ladder_one_20:delay-200ohm: sink g3 misses the full ladder by -10.82 ps of 25.3 ps through 200 ohm
- reduce:ladder_one_200:delay-200ohm: sink g31 misses the full ladder by -12.44 ps of 32.4 ps through 200 ohm
- reduce:ladder_both_1:opensta: OpenSTA's r_pi is 1000 against 499.998 from the AC fit, +100 %
- reduce:ladder_both_2:opensta: OpenSTA's r_pi is 925.926 against 250 from the AC fit, +270 %
- reduce:ladder_both_5:opensta: OpenSTA's r_pi is 951.168 against 233.219 from the AC fit, +308 %
- reduce:ladder_both_5:delay-200ohm: sink g1 misses the full ladder by +2.95 ps of 39.2 ps through 200 ohm
- reduce:ladder_both_20:opensta: OpenSTA's r_pi is 959.403 against 239.412 from the AC fit, +301 %
- reduce:ladder_both_20:delay-200ohm: sink g18 misses the full ladder by +2.33 ps of 43.6 ps through 200 ohm
- reduce:ladder_both_200:opensta: OpenSTA's r_pi is 959.994 against 239.994 from the AC fit, +300 %
- reduce:ladder_both_200:delay-200ohm: sink g22 misses the full ladder by +2.36 ps of 39.1 ps through 200 ohm
