# Kit tables on two model sets

Written by `make model-sets` (python -m knownpad.modelsets reports/kit-model-sets.md --corner ff:-40). The kit's pad tables follow libs.tech/ngspice, while every view is made on libs.tech/combined. The shift s of an arc type is the change of its signed median error from the ngspice set to the combined set at the corner, less the same change at tt:25. Its kit bound is 10 % plus |s|, at most 20 %, where the comparison on ngspice meets 10 % at the corner and s has the sign of the combined set's signed median there; otherwise it stays 10 %. The extracted netlist's rows alone are counted.

## The pad at ff:-40

Each comparison is read from its CSV in reports/, written by these runs:

- combined at tt:25: `knownpad compare --corner tt:25` (kit-comparison-tt.csv)
- ngspice at tt:25: `knownpad compare --corner tt:25 --models /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice` (kit-comparison-tt-ngspice.csv)
- combined at ff:-40: `knownpad compare --corner ff:-40` (kit-comparison-ff.csv)
- ngspice at ff:-40: `knownpad compare --corner ff:-40 --models /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice` (kit-comparison-ff-ngspice.csv)

Median of the absolute error, and the signed median in parentheses, in percent:

| Arc | combined tt:25 | ngspice tt:25 | combined ff:-40 | ngspice ff:-40 | Shift s (points) | ngspice meets 10 % | s has the offset's sign | Bound |
|---|---|---|---|---|---|---|---|---|
| OUT to PAD | 7.47 (+7.31) | 5.38 (+5.01) | 15.18 (+15.18) | 5.93 (+5.51) | +7.37 | yes | yes | 17.37 % |
| OE_N to PAD, three_state_enable | 7.15 (+7.15) | 5.14 (+4.75) | 16.04 (+16.04) | 6.62 (+5.90) | +7.74 | yes | yes | 17.74 % |
| OE_N to PAD, three_state_disable | 4.90 (+4.90) | 2.23 (+2.23) | 9.01 (+9.01) | 3.73 (-1.84) | +8.19 | yes | yes | 18.19 % |
| PAD to IN | 7.38 (+7.33) | 5.17 (+3.71) | 18.04 (+14.60) | 4.78 (+2.21) | +8.76 | yes | yes | 18.76 % |

## Standard cells on both model sets

Made by `python -m knownpad.modelsets reports/kit-model-sets.md`. The plain cells sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_1 of the kit's SPICE, without parasitics, are driven on A by a linear ramp and loaded on their output by a capacitor at tt:25 and ff:-40. Each corner is run once on the set that the views use (libs.tech/combined) and once on the older set that the kit's tables follow (libs.tech/ngspice). Supply, temperature and thresholds are those of the corner's kit Liberty. The slews are the 2nd and 4th points of the kit table's index_1 and the loads its 2nd, 3rd and 4th points of index_2, so every kit value is read on its grid. The error is (simulated - kit) / kit, and the signed median is taken over both cells and all four kinds.

| Corner | combined | ngspice |
|---|---|---|
| tt:25 | -10.61 % | -17.66 % |
| ff:-40 | -4.37 % | -17.06 % |
| Shift from tt:25 to ff:-40 | +6.24 points | +0.60 points |

| Cell | Corner | Model set | Kind | Slew (ns) | Load (pF) | Simulated (ns) | Kit (ns) | Error |
|---|---|---|---|---|---|---|---|---|
| inv_1 | tt:25 | combined | cell_rise | 0.0230506 | 0.00133517 | 0.02966 | 0.03064 | -3.20 % |
| inv_1 | tt:25 | combined | cell_fall | 0.0230506 | 0.00133517 | 0.01787 | 0.02199 | -18.73 % |
| inv_1 | tt:25 | combined | rise_transition | 0.0230506 | 0.00133517 | 0.02006 | 0.02130 | -5.82 % |
| inv_1 | tt:25 | combined | fall_transition | 0.0230506 | 0.00133517 | 0.00950 | 0.01216 | -21.88 % |
| buf_1 | tt:25 | combined | cell_rise | 0.0230506 | 0.00126321 | 0.04761 | 0.06035 | -21.10 % |
| buf_1 | tt:25 | combined | cell_fall | 0.0230506 | 0.00126321 | 0.05524 | 0.06929 | -20.27 % |
| buf_1 | tt:25 | combined | rise_transition | 0.0230506 | 0.00126321 | 0.02345 | 0.02841 | -17.45 % |
| buf_1 | tt:25 | combined | fall_transition | 0.0230506 | 0.00126321 | 0.01362 | 0.01930 | -29.42 % |
| inv_1 | tt:25 | combined | cell_rise | 0.0230506 | 0.00356533 | 0.04703 | 0.04393 | +7.05 % |
| inv_1 | tt:25 | combined | cell_fall | 0.0230506 | 0.00356533 | 0.02561 | 0.02994 | -14.45 % |
| inv_1 | tt:25 | combined | rise_transition | 0.0230506 | 0.00356533 | 0.04347 | 0.03937 | +10.41 % |
| inv_1 | tt:25 | combined | fall_transition | 0.0230506 | 0.00356533 | 0.01764 | 0.02140 | -17.56 % |
| buf_1 | tt:25 | combined | cell_rise | 0.0230506 | 0.00319137 | 0.06673 | 0.07628 | -12.51 % |
| buf_1 | tt:25 | combined | cell_fall | 0.0230506 | 0.00319137 | 0.06565 | 0.07990 | -17.84 % |
| buf_1 | tt:25 | combined | rise_transition | 0.0230506 | 0.00319137 | 0.04880 | 0.05006 | -2.51 % |
| buf_1 | tt:25 | combined | fall_transition | 0.0230506 | 0.00319137 | 0.02377 | 0.02966 | -19.87 % |
| inv_1 | tt:25 | combined | cell_rise | 0.0230506 | 0.00952062 | 0.09193 | 0.07832 | +17.37 % |
| inv_1 | tt:25 | combined | cell_fall | 0.0230506 | 0.00952062 | 0.04505 | 0.05016 | -10.19 % |
| inv_1 | tt:25 | combined | rise_transition | 0.0230506 | 0.00952062 | 0.10594 | 0.08776 | +20.71 % |
| inv_1 | tt:25 | combined | fall_transition | 0.0230506 | 0.00952062 | 0.04257 | 0.04783 | -10.98 % |
| buf_1 | tt:25 | combined | cell_rise | 0.0230506 | 0.00806272 | 0.11278 | 0.11499 | -1.92 % |
| buf_1 | tt:25 | combined | cell_fall | 0.0230506 | 0.00806272 | 0.08740 | 0.10249 | -14.72 % |
| buf_1 | tt:25 | combined | rise_transition | 0.0230506 | 0.00806272 | 0.11312 | 0.10552 | +7.21 % |
| buf_1 | tt:25 | combined | fall_transition | 0.0230506 | 0.00806272 | 0.04921 | 0.05502 | -10.57 % |
| inv_1 | tt:25 | combined | cell_rise | 0.122474 | 0.00133517 | 0.06749 | 0.06477 | +4.20 % |
| inv_1 | tt:25 | combined | cell_fall | 0.122474 | 0.00133517 | 0.03152 | 0.04226 | -25.43 % |
| inv_1 | tt:25 | combined | rise_transition | 0.122474 | 0.00133517 | 0.03747 | 0.04106 | -8.75 % |
| inv_1 | tt:25 | combined | fall_transition | 0.122474 | 0.00133517 | 0.02618 | 0.03047 | -14.07 % |
| buf_1 | tt:25 | combined | cell_rise | 0.122474 | 0.00126321 | 0.07017 | 0.08884 | -21.02 % |
| buf_1 | tt:25 | combined | cell_fall | 0.122474 | 0.00126321 | 0.09790 | 0.11292 | -13.30 % |
| buf_1 | tt:25 | combined | rise_transition | 0.122474 | 0.00126321 | 0.02448 | 0.02971 | -17.60 % |
| buf_1 | tt:25 | combined | fall_transition | 0.122474 | 0.00126321 | 0.01517 | 0.02031 | -25.33 % |
| inv_1 | tt:25 | combined | cell_rise | 0.122474 | 0.00356533 | 0.09164 | 0.08470 | +8.19 % |
| inv_1 | tt:25 | combined | cell_fall | 0.122474 | 0.00356533 | 0.04977 | 0.05800 | -14.18 % |
| inv_1 | tt:25 | combined | rise_transition | 0.122474 | 0.00356533 | 0.05428 | 0.05427 | +0.01 % |
| inv_1 | tt:25 | combined | fall_transition | 0.122474 | 0.00356533 | 0.03729 | 0.04083 | -8.68 % |
| buf_1 | tt:25 | combined | cell_rise | 0.122474 | 0.00319137 | 0.08924 | 0.10500 | -15.00 % |
| buf_1 | tt:25 | combined | cell_fall | 0.122474 | 0.00319137 | 0.10880 | 0.12378 | -12.10 % |
| buf_1 | tt:25 | combined | rise_transition | 0.122474 | 0.00319137 | 0.04946 | 0.05077 | -2.58 % |
| buf_1 | tt:25 | combined | fall_transition | 0.122474 | 0.00319137 | 0.02492 | 0.03035 | -17.89 % |
| inv_1 | tt:25 | combined | cell_rise | 0.122474 | 0.00952062 | 0.13696 | 0.12112 | +13.08 % |
| inv_1 | tt:25 | combined | cell_fall | 0.122474 | 0.00952062 | 0.08042 | 0.08726 | -7.83 % |
| inv_1 | tt:25 | combined | rise_transition | 0.122474 | 0.00952062 | 0.10740 | 0.09168 | +17.15 % |
| inv_1 | tt:25 | combined | fall_transition | 0.122474 | 0.00952062 | 0.05703 | 0.05986 | -4.72 % |
| buf_1 | tt:25 | combined | cell_rise | 0.122474 | 0.00806272 | 0.13559 | 0.14400 | -5.84 % |
| buf_1 | tt:25 | combined | cell_fall | 0.122474 | 0.00806272 | 0.13093 | 0.14652 | -10.65 % |
| buf_1 | tt:25 | combined | rise_transition | 0.122474 | 0.00806272 | 0.11338 | 0.10549 | +7.49 % |
| buf_1 | tt:25 | combined | fall_transition | 0.122474 | 0.00806272 | 0.04967 | 0.05538 | -10.31 % |
| inv_1 | tt:25 | ngspice | cell_rise | 0.0230506 | 0.00133517 | 0.02800 | 0.03064 | -8.60 % |
| inv_1 | tt:25 | ngspice | cell_fall | 0.0230506 | 0.00133517 | 0.01652 | 0.02199 | -24.88 % |
| inv_1 | tt:25 | ngspice | rise_transition | 0.0230506 | 0.00133517 | 0.01772 | 0.02130 | -16.82 % |
| inv_1 | tt:25 | ngspice | fall_transition | 0.0230506 | 0.00133517 | 0.00883 | 0.01216 | -27.38 % |
| buf_1 | tt:25 | ngspice | cell_rise | 0.0230506 | 0.00126321 | 0.04392 | 0.06035 | -27.22 % |
| buf_1 | tt:25 | ngspice | cell_fall | 0.0230506 | 0.00126321 | 0.05197 | 0.06929 | -24.99 % |
| buf_1 | tt:25 | ngspice | rise_transition | 0.0230506 | 0.00126321 | 0.02100 | 0.02841 | -26.08 % |
| buf_1 | tt:25 | ngspice | fall_transition | 0.0230506 | 0.00126321 | 0.01212 | 0.01930 | -37.20 % |
| inv_1 | tt:25 | ngspice | cell_rise | 0.0230506 | 0.00356533 | 0.04354 | 0.04393 | -0.89 % |
| inv_1 | tt:25 | ngspice | cell_fall | 0.0230506 | 0.00356533 | 0.02357 | 0.02994 | -21.25 % |
| inv_1 | tt:25 | ngspice | rise_transition | 0.0230506 | 0.00356533 | 0.03836 | 0.03937 | -2.56 % |
| inv_1 | tt:25 | ngspice | fall_transition | 0.0230506 | 0.00356533 | 0.01563 | 0.02140 | -26.96 % |
| buf_1 | tt:25 | ngspice | cell_rise | 0.0230506 | 0.00319137 | 0.06117 | 0.07628 | -19.80 % |
| buf_1 | tt:25 | ngspice | cell_fall | 0.0230506 | 0.00319137 | 0.06131 | 0.07990 | -23.26 % |
| buf_1 | tt:25 | ngspice | rise_transition | 0.0230506 | 0.00319137 | 0.04387 | 0.05006 | -12.36 % |
| buf_1 | tt:25 | ngspice | fall_transition | 0.0230506 | 0.00319137 | 0.02096 | 0.02966 | -29.32 % |
| inv_1 | tt:25 | ngspice | cell_rise | 0.0230506 | 0.00952062 | 0.08382 | 0.07832 | +7.01 % |
| inv_1 | tt:25 | ngspice | cell_fall | 0.0230506 | 0.00952062 | 0.04075 | 0.05016 | -18.76 % |
| inv_1 | tt:25 | ngspice | rise_transition | 0.0230506 | 0.00952062 | 0.09348 | 0.08776 | +6.52 % |
| inv_1 | tt:25 | ngspice | fall_transition | 0.0230506 | 0.00952062 | 0.03714 | 0.04783 | -22.35 % |
| buf_1 | tt:25 | ngspice | cell_rise | 0.0230506 | 0.00806272 | 0.10283 | 0.11499 | -10.58 % |
| buf_1 | tt:25 | ngspice | cell_fall | 0.0230506 | 0.00806272 | 0.08062 | 0.10249 | -21.33 % |
| buf_1 | tt:25 | ngspice | rise_transition | 0.0230506 | 0.00806272 | 0.10185 | 0.10552 | -3.47 % |
| buf_1 | tt:25 | ngspice | fall_transition | 0.0230506 | 0.00806272 | 0.04287 | 0.05502 | -22.09 % |
| inv_1 | tt:25 | ngspice | cell_rise | 0.122474 | 0.00133517 | 0.06612 | 0.06477 | +2.08 % |
| inv_1 | tt:25 | ngspice | cell_fall | 0.122474 | 0.00133517 | 0.02784 | 0.04226 | -34.12 % |
| inv_1 | tt:25 | ngspice | rise_transition | 0.122474 | 0.00133517 | 0.03599 | 0.04106 | -12.35 % |
| inv_1 | tt:25 | ngspice | fall_transition | 0.122474 | 0.00133517 | 0.02483 | 0.03047 | -18.50 % |
| buf_1 | tt:25 | ngspice | cell_rise | 0.122474 | 0.00126321 | 0.06469 | 0.08884 | -27.18 % |
| buf_1 | tt:25 | ngspice | cell_fall | 0.122474 | 0.00126321 | 0.09614 | 0.11292 | -14.86 % |
| buf_1 | tt:25 | ngspice | rise_transition | 0.122474 | 0.00126321 | 0.02199 | 0.02971 | -26.00 % |
| buf_1 | tt:25 | ngspice | fall_transition | 0.122474 | 0.00126321 | 0.01376 | 0.02031 | -32.28 % |
| inv_1 | tt:25 | ngspice | cell_rise | 0.122474 | 0.00356533 | 0.08922 | 0.08470 | +5.33 % |
| inv_1 | tt:25 | ngspice | cell_fall | 0.122474 | 0.00356533 | 0.04506 | 0.05800 | -22.30 % |
| inv_1 | tt:25 | ngspice | rise_transition | 0.122474 | 0.00356533 | 0.05056 | 0.05427 | -6.84 % |
| inv_1 | tt:25 | ngspice | fall_transition | 0.122474 | 0.00356533 | 0.03532 | 0.04083 | -13.51 % |
| buf_1 | tt:25 | ngspice | cell_rise | 0.122474 | 0.00319137 | 0.08184 | 0.10500 | -22.06 % |
| buf_1 | tt:25 | ngspice | cell_fall | 0.122474 | 0.00319137 | 0.10600 | 0.12378 | -14.36 % |
| buf_1 | tt:25 | ngspice | rise_transition | 0.122474 | 0.00319137 | 0.04450 | 0.05077 | -12.35 % |
| buf_1 | tt:25 | ngspice | fall_transition | 0.122474 | 0.00319137 | 0.02223 | 0.03035 | -26.75 % |
| inv_1 | tt:25 | ngspice | cell_rise | 0.122474 | 0.00952062 | 0.13036 | 0.12112 | +7.62 % |
| inv_1 | tt:25 | ngspice | cell_fall | 0.122474 | 0.00952062 | 0.07406 | 0.08726 | -15.13 % |
| inv_1 | tt:25 | ngspice | rise_transition | 0.122474 | 0.00952062 | 0.09551 | 0.09168 | +4.18 % |
| inv_1 | tt:25 | ngspice | fall_transition | 0.122474 | 0.00952062 | 0.05366 | 0.05986 | -10.36 % |
| buf_1 | tt:25 | ngspice | cell_rise | 0.122474 | 0.00806272 | 0.12369 | 0.14400 | -14.11 % |
| buf_1 | tt:25 | ngspice | cell_fall | 0.122474 | 0.00806272 | 0.12574 | 0.14652 | -14.19 % |
| buf_1 | tt:25 | ngspice | rise_transition | 0.122474 | 0.00806272 | 0.10214 | 0.10549 | -3.17 % |
| buf_1 | tt:25 | ngspice | fall_transition | 0.122474 | 0.00806272 | 0.04343 | 0.05538 | -21.57 % |
| inv_1 | ff:-40 | combined | cell_rise | 0.0230506 | 0.00139628 | 0.02665 | 0.02435 | +9.43 % |
| inv_1 | ff:-40 | combined | cell_fall | 0.0230506 | 0.00139628 | 0.01316 | 0.01518 | -13.32 % |
| inv_1 | ff:-40 | combined | rise_transition | 0.0230506 | 0.00139628 | 0.01892 | 0.01652 | +14.50 % |
| inv_1 | ff:-40 | combined | fall_transition | 0.0230506 | 0.00139628 | 0.00876 | 0.01055 | -17.01 % |
| buf_1 | ff:-40 | combined | cell_rise | 0.0230506 | 0.00132718 | 0.03685 | 0.04137 | -10.92 % |
| buf_1 | ff:-40 | combined | cell_fall | 0.0230506 | 0.00132718 | 0.04324 | 0.04776 | -9.48 % |
| buf_1 | ff:-40 | combined | rise_transition | 0.0230506 | 0.00132718 | 0.01990 | 0.02082 | -4.40 % |
| buf_1 | ff:-40 | combined | fall_transition | 0.0230506 | 0.00132718 | 0.01070 | 0.01373 | -22.07 % |
| inv_1 | ff:-40 | combined | cell_rise | 0.0230506 | 0.00389921 | 0.04439 | 0.03526 | +25.88 % |
| inv_1 | ff:-40 | combined | cell_fall | 0.0230506 | 0.00389921 | 0.02024 | 0.02171 | -6.77 % |
| inv_1 | ff:-40 | combined | rise_transition | 0.0230506 | 0.00389921 | 0.04299 | 0.03137 | +37.07 % |
| inv_1 | ff:-40 | combined | fall_transition | 0.0230506 | 0.00389921 | 0.01450 | 0.01658 | -12.52 % |
| buf_1 | ff:-40 | combined | cell_rise | 0.0230506 | 0.00352281 | 0.05484 | 0.05457 | +0.50 % |
| buf_1 | ff:-40 | combined | cell_fall | 0.0230506 | 0.00352281 | 0.05163 | 0.05601 | -7.82 % |
| buf_1 | ff:-40 | combined | rise_transition | 0.0230506 | 0.00352281 | 0.04414 | 0.03943 | +11.96 % |
| buf_1 | ff:-40 | combined | fall_transition | 0.0230506 | 0.00352281 | 0.01878 | 0.02174 | -13.62 % |
| inv_1 | ff:-40 | combined | cell_rise | 0.0230506 | 0.0108888 | 0.09296 | 0.06539 | +42.16 % |
| inv_1 | ff:-40 | combined | cell_fall | 0.0230506 | 0.0108888 | 0.03632 | 0.03796 | -4.33 % |
| inv_1 | ff:-40 | combined | rise_transition | 0.0230506 | 0.0108888 | 0.11065 | 0.07423 | +49.06 % |
| inv_1 | ff:-40 | combined | fall_transition | 0.0230506 | 0.0108888 | 0.03413 | 0.03630 | -5.97 % |
| buf_1 | ff:-40 | combined | cell_rise | 0.0230506 | 0.00935082 | 0.10064 | 0.08886 | +13.26 % |
| buf_1 | ff:-40 | combined | cell_fall | 0.0230506 | 0.00935082 | 0.06978 | 0.07429 | -6.07 % |
| buf_1 | ff:-40 | combined | rise_transition | 0.0230506 | 0.00935082 | 0.10864 | 0.08919 | +21.81 % |
| buf_1 | ff:-40 | combined | fall_transition | 0.0230506 | 0.00935082 | 0.04001 | 0.04227 | -5.34 % |
| inv_1 | ff:-40 | combined | cell_rise | 0.122474 | 0.00139628 | 0.05644 | 0.05190 | +8.76 % |
| inv_1 | ff:-40 | combined | cell_fall | 0.122474 | 0.00139628 | 0.01619 | 0.01785 | -9.29 % |
| inv_1 | ff:-40 | combined | rise_transition | 0.122474 | 0.00139628 | 0.03767 | 0.03562 | +5.75 % |
| inv_1 | ff:-40 | combined | fall_transition | 0.122474 | 0.00139628 | 0.02370 | 0.02710 | -12.56 % |
| buf_1 | ff:-40 | combined | cell_rise | 0.122474 | 0.00132718 | 0.04768 | 0.05199 | -8.29 % |
| buf_1 | ff:-40 | combined | cell_fall | 0.122474 | 0.00132718 | 0.07827 | 0.08314 | -5.86 % |
| buf_1 | ff:-40 | combined | rise_transition | 0.122474 | 0.00132718 | 0.02104 | 0.02260 | -6.88 % |
| buf_1 | ff:-40 | combined | fall_transition | 0.122474 | 0.00132718 | 0.01340 | 0.01673 | -19.91 % |
| inv_1 | ff:-40 | combined | cell_rise | 0.122474 | 0.00389921 | 0.08226 | 0.07076 | +16.25 % |
| inv_1 | ff:-40 | combined | cell_fall | 0.122474 | 0.00389921 | 0.03308 | 0.03252 | +1.73 % |
| inv_1 | ff:-40 | combined | rise_transition | 0.122474 | 0.00389921 | 0.05724 | 0.04996 | +14.58 % |
| inv_1 | ff:-40 | combined | fall_transition | 0.122474 | 0.00389921 | 0.03466 | 0.03729 | -7.06 % |
| buf_1 | ff:-40 | combined | cell_rise | 0.122474 | 0.00352281 | 0.06542 | 0.06519 | +0.35 % |
| buf_1 | ff:-40 | combined | cell_fall | 0.122474 | 0.00352281 | 0.08742 | 0.09224 | -5.23 % |
| buf_1 | ff:-40 | combined | rise_transition | 0.122474 | 0.00352281 | 0.04463 | 0.04024 | +10.89 % |
| buf_1 | ff:-40 | combined | fall_transition | 0.122474 | 0.00352281 | 0.02088 | 0.02418 | -13.65 % |
| inv_1 | ff:-40 | combined | cell_rise | 0.122474 | 0.0108888 | 0.13204 | 0.10628 | +24.24 % |
| inv_1 | ff:-40 | combined | cell_fall | 0.122474 | 0.0108888 | 0.06276 | 0.06107 | +2.77 % |
| inv_1 | ff:-40 | combined | rise_transition | 0.122474 | 0.0108888 | 0.11356 | 0.08197 | +38.54 % |
| inv_1 | ff:-40 | combined | fall_transition | 0.122474 | 0.0108888 | 0.05425 | 0.05742 | -5.52 % |
| buf_1 | ff:-40 | combined | cell_rise | 0.122474 | 0.00935082 | 0.11142 | 0.09970 | +11.75 % |
| buf_1 | ff:-40 | combined | cell_fall | 0.122474 | 0.00935082 | 0.10639 | 0.11118 | -4.30 % |
| buf_1 | ff:-40 | combined | rise_transition | 0.122474 | 0.00935082 | 0.10893 | 0.08933 | +21.94 % |
| buf_1 | ff:-40 | combined | fall_transition | 0.122474 | 0.00935082 | 0.04134 | 0.04394 | -5.90 % |
| inv_1 | ff:-40 | ngspice | cell_rise | 0.0230506 | 0.00139628 | 0.02246 | 0.02435 | -7.76 % |
| inv_1 | ff:-40 | ngspice | cell_fall | 0.0230506 | 0.00139628 | 0.01045 | 0.01518 | -31.16 % |
| inv_1 | ff:-40 | ngspice | rise_transition | 0.0230506 | 0.00139628 | 0.01400 | 0.01652 | -15.29 % |
| inv_1 | ff:-40 | ngspice | fall_transition | 0.0230506 | 0.00139628 | 0.00858 | 0.01055 | -18.69 % |
| buf_1 | ff:-40 | ngspice | cell_rise | 0.0230506 | 0.00132718 | 0.03019 | 0.04137 | -27.02 % |
| buf_1 | ff:-40 | ngspice | cell_fall | 0.0230506 | 0.00132718 | 0.03670 | 0.04776 | -23.15 % |
| buf_1 | ff:-40 | ngspice | rise_transition | 0.0230506 | 0.00132718 | 0.01555 | 0.02082 | -25.32 % |
| buf_1 | ff:-40 | ngspice | fall_transition | 0.0230506 | 0.00132718 | 0.00888 | 0.01373 | -35.35 % |
| inv_1 | ff:-40 | ngspice | cell_rise | 0.0230506 | 0.00389921 | 0.03485 | 0.03526 | -1.17 % |
| inv_1 | ff:-40 | ngspice | cell_fall | 0.0230506 | 0.00389921 | 0.01739 | 0.02171 | -19.92 % |
| inv_1 | ff:-40 | ngspice | rise_transition | 0.0230506 | 0.00389921 | 0.03026 | 0.03137 | -3.52 % |
| inv_1 | ff:-40 | ngspice | fall_transition | 0.0230506 | 0.00389921 | 0.01361 | 0.01658 | -17.90 % |
| buf_1 | ff:-40 | ngspice | cell_rise | 0.0230506 | 0.00352281 | 0.04417 | 0.05457 | -19.05 % |
| buf_1 | ff:-40 | ngspice | cell_fall | 0.0230506 | 0.00352281 | 0.04391 | 0.05601 | -21.60 % |
| buf_1 | ff:-40 | ngspice | rise_transition | 0.0230506 | 0.00352281 | 0.03452 | 0.03943 | -12.44 % |
| buf_1 | ff:-40 | ngspice | fall_transition | 0.0230506 | 0.00352281 | 0.01569 | 0.02174 | -27.81 % |
| inv_1 | ff:-40 | ngspice | cell_rise | 0.0230506 | 0.0108888 | 0.06912 | 0.06539 | +5.70 % |
| inv_1 | ff:-40 | ngspice | cell_fall | 0.0230506 | 0.0108888 | 0.03162 | 0.03796 | -16.70 % |
| inv_1 | ff:-40 | ngspice | rise_transition | 0.0230506 | 0.0108888 | 0.07776 | 0.07423 | +4.75 % |
| inv_1 | ff:-40 | ngspice | fall_transition | 0.0230506 | 0.0108888 | 0.02981 | 0.03630 | -17.89 % |
| buf_1 | ff:-40 | ngspice | cell_rise | 0.0230506 | 0.00935082 | 0.08016 | 0.08886 | -9.79 % |
| buf_1 | ff:-40 | ngspice | cell_fall | 0.0230506 | 0.00935082 | 0.05968 | 0.07429 | -19.67 % |
| buf_1 | ff:-40 | ngspice | rise_transition | 0.0230506 | 0.00935082 | 0.08498 | 0.08919 | -4.72 % |
| buf_1 | ff:-40 | ngspice | fall_transition | 0.0230506 | 0.00935082 | 0.03370 | 0.04227 | -20.26 % |
| inv_1 | ff:-40 | ngspice | cell_rise | 0.122474 | 0.00139628 | 0.05372 | 0.05190 | +3.51 % |
| inv_1 | ff:-40 | ngspice | cell_fall | 0.122474 | 0.00139628 | 0.00564 | 0.01785 | -68.41 % |
| inv_1 | ff:-40 | ngspice | rise_transition | 0.122474 | 0.00139628 | 0.03155 | 0.03562 | -11.45 % |
| inv_1 | ff:-40 | ngspice | fall_transition | 0.122474 | 0.00139628 | 0.02242 | 0.02710 | -17.26 % |
| buf_1 | ff:-40 | ngspice | cell_rise | 0.122474 | 0.00132718 | 0.03335 | 0.05199 | -35.86 % |
| buf_1 | ff:-40 | ngspice | cell_fall | 0.122474 | 0.00132718 | 0.07197 | 0.08314 | -13.44 % |
| buf_1 | ff:-40 | ngspice | rise_transition | 0.122474 | 0.00132718 | 0.01674 | 0.02260 | -25.93 % |
| buf_1 | ff:-40 | ngspice | fall_transition | 0.122474 | 0.00132718 | 0.01225 | 0.01673 | -26.78 % |
| inv_1 | ff:-40 | ngspice | cell_rise | 0.122474 | 0.00389921 | 0.07521 | 0.07076 | +6.28 % |
| inv_1 | ff:-40 | ngspice | cell_fall | 0.122474 | 0.00389921 | 0.02106 | 0.03252 | -35.23 % |
| inv_1 | ff:-40 | ngspice | rise_transition | 0.122474 | 0.00389921 | 0.04707 | 0.04996 | -5.78 % |
| inv_1 | ff:-40 | ngspice | fall_transition | 0.122474 | 0.00389921 | 0.03321 | 0.03729 | -10.94 % |
| buf_1 | ff:-40 | ngspice | cell_rise | 0.122474 | 0.00352281 | 0.04701 | 0.06519 | -27.88 % |
| buf_1 | ff:-40 | ngspice | cell_fall | 0.122474 | 0.00352281 | 0.08024 | 0.09224 | -13.00 % |
| buf_1 | ff:-40 | ngspice | rise_transition | 0.122474 | 0.00352281 | 0.03493 | 0.04024 | -13.21 % |
| buf_1 | ff:-40 | ngspice | fall_transition | 0.122474 | 0.00352281 | 0.01831 | 0.02418 | -24.28 % |
| inv_1 | ff:-40 | ngspice | cell_rise | 0.122474 | 0.0108888 | 0.11325 | 0.10628 | +6.56 % |
| inv_1 | ff:-40 | ngspice | cell_fall | 0.122474 | 0.0108888 | 0.04931 | 0.06107 | -19.26 % |
| inv_1 | ff:-40 | ngspice | rise_transition | 0.122474 | 0.0108888 | 0.08315 | 0.08197 | +1.44 % |
| inv_1 | ff:-40 | ngspice | fall_transition | 0.122474 | 0.0108888 | 0.05261 | 0.05742 | -8.37 % |
| buf_1 | ff:-40 | ngspice | cell_rise | 0.122474 | 0.00935082 | 0.08289 | 0.09970 | -16.86 % |
| buf_1 | ff:-40 | ngspice | cell_fall | 0.122474 | 0.00935082 | 0.09689 | 0.11118 | -12.86 % |
| buf_1 | ff:-40 | ngspice | rise_transition | 0.122474 | 0.00935082 | 0.08528 | 0.08933 | -4.53 % |
| buf_1 | ff:-40 | ngspice | fall_transition | 0.122474 | 0.00935082 | 0.03530 | 0.04394 | -19.65 % |
