# Kit comparison of the pad's arcs

This report was written by run `knownpad compare --corner tt:25` on the models of `/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice`.
Every measured delay and slew is compared with the kit table of the same arc type,
read at the measured input slew and at the outside load plus the pad capacitance
of the same header, because the kit indexes its tables by total net capacitance.
The disable has no load axis, so its one value for each slew is compared with the kit's
disable table at every load.
PAD to IN is read at the load on IN alone, which the kit's table of IN indexes.
The error is (measured - kit) / kit in percent.

Kit values are read from `sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` for the condition `!IB_MODE_SEL & !VTRIP_SEL`.
Kit values are read from `sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` for the condition `!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW`.
Kit values are read from `sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` for the condition `DM[2] & DM[1] & !DM[0] & !SLOW`.

## Median error

| Arc | Netlist class | Rows | Median of absolute error (%) | Signed median (%) | Bound (%) | Within bound |
|---|---|---|---|---|---|---|
| OUT-PAD | extracted | 28 | 7.47 | +7.31 | 10 | yes |
| OUT-PAD | plain | 28 | 33.43 | -33.43 | 25 | no |
| enable | extracted | 28 | 7.15 | +7.15 | 10 | yes |
| enable | plain | 28 | 34.91 | -34.91 | 25 | no |
| disable | extracted | 14 | 4.90 | +4.90 | 10 | yes |
| disable | plain | 14 | 33.40 | -33.40 | 25 | no |
| PAD-IN | extracted | 48 | 7.38 | +7.33 | 10 | yes |
| PAD-IN | plain | 48 | 18.68 | -18.68 | 25 | yes |

## OUT to PAD

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 3.2118 | 3.1277 | +2.69 |
| extracted | cell_fall | 0.1 | 0.01 | 3.6033 | 3.3604 | +7.23 |
| extracted | rise_transition | 0.1 | 0.01 | 1.2437 | 1.2040 | +3.30 |
| extracted | fall_transition | 0.1 | 0.01 | 0.9732 | 0.8430 | +15.44 |
| extracted | cell_rise | 0.1 | 0.1 | 3.2519 | 3.1743 | +2.45 |
| extracted | cell_fall | 0.1 | 0.1 | 3.6341 | 3.3837 | +7.40 |
| extracted | rise_transition | 0.1 | 0.1 | 1.2579 | 1.2144 | +3.58 |
| extracted | fall_transition | 0.1 | 0.1 | 0.9839 | 0.8527 | +15.38 |
| extracted | cell_rise | 0.1 | 0.5 | 3.4283 | 3.3310 | +2.92 |
| extracted | cell_fall | 0.1 | 0.5 | 3.7572 | 3.4764 | +8.08 |
| extracted | rise_transition | 0.1 | 0.5 | 1.3133 | 1.2507 | +5.00 |
| extracted | fall_transition | 0.1 | 0.5 | 1.0265 | 0.8814 | +16.46 |
| extracted | cell_rise | 0.1 | 1 | 3.6293 | 3.4460 | +5.32 |
| extracted | cell_fall | 0.1 | 1 | 3.8772 | 3.5692 | +8.63 |
| extracted | rise_transition | 0.1 | 1 | 1.3678 | 1.2694 | +7.75 |
| extracted | fall_transition | 0.1 | 1 | 1.0721 | 0.9198 | +16.56 |
| extracted | cell_rise | 0.1 | 5 | 4.3251 | 4.0127 | +7.78 |
| extracted | cell_fall | 0.1 | 5 | 4.5095 | 4.1467 | +8.75 |
| extracted | rise_transition | 0.1 | 5 | 1.5012 | 1.4754 | +1.75 |
| extracted | fall_transition | 0.1 | 5 | 1.4195 | 1.3521 | +4.99 |
| extracted | cell_rise | 0.1 | 20 | 5.5436 | 5.3334 | +3.94 |
| extracted | cell_fall | 0.1 | 20 | 6.1621 | 5.6442 | +9.18 |
| extracted | rise_transition | 0.1 | 20 | 2.4479 | 2.6103 | -6.22 |
| extracted | fall_transition | 0.1 | 20 | 3.1543 | 2.7282 | +15.61 |
| extracted | cell_rise | 0.1 | 50 | 7.5735 | 7.5201 | +0.71 |
| extracted | cell_fall | 0.1 | 50 | 8.4641 | 7.4260 | +13.98 |
| extracted | rise_transition | 0.1 | 50 | 5.3145 | 5.7485 | -7.55 |
| extracted | fall_transition | 0.1 | 50 | 4.6187 | 3.8270 | +20.69 |
| plain | cell_rise | 0.1 | 0.01 | 1.8148 | 3.1277 | -41.98 |
| plain | cell_fall | 0.1 | 0.01 | 1.8722 | 3.3604 | -44.29 |
| plain | rise_transition | 0.1 | 0.01 | 0.5893 | 1.2040 | -51.05 |
| plain | fall_transition | 0.1 | 0.01 | 0.5143 | 0.8430 | -39.00 |
| plain | cell_rise | 0.1 | 0.1 | 1.8570 | 3.1743 | -41.50 |
| plain | cell_fall | 0.1 | 0.1 | 1.9168 | 3.3837 | -43.35 |
| plain | rise_transition | 0.1 | 0.1 | 0.6309 | 1.2144 | -48.05 |
| plain | fall_transition | 0.1 | 0.1 | 0.5765 | 0.8527 | -32.40 |
| plain | cell_rise | 0.1 | 0.5 | 2.0383 | 3.3310 | -38.81 |
| plain | cell_fall | 0.1 | 0.5 | 2.1173 | 3.4764 | -39.10 |
| plain | rise_transition | 0.1 | 0.5 | 0.7120 | 1.2507 | -43.08 |
| plain | fall_transition | 0.1 | 0.5 | 0.6568 | 0.8814 | -25.49 |
| plain | cell_rise | 0.1 | 1 | 2.2582 | 3.4460 | -34.47 |
| plain | cell_fall | 0.1 | 1 | 2.3195 | 3.5692 | -35.02 |
| plain | rise_transition | 0.1 | 1 | 0.7775 | 1.2694 | -38.75 |
| plain | fall_transition | 0.1 | 1 | 0.7068 | 0.9198 | -23.16 |
| plain | cell_rise | 0.1 | 5 | 2.8614 | 4.0127 | -28.69 |
| plain | cell_fall | 0.1 | 5 | 2.9287 | 4.1467 | -29.37 |
| plain | rise_transition | 0.1 | 5 | 0.9210 | 1.4754 | -37.58 |
| plain | fall_transition | 0.1 | 5 | 1.0178 | 1.3521 | -24.73 |
| plain | cell_rise | 0.1 | 20 | 3.9419 | 5.3334 | -26.09 |
| plain | cell_fall | 0.1 | 20 | 4.5124 | 5.6442 | -20.05 |
| plain | rise_transition | 0.1 | 20 | 2.1098 | 2.6103 | -19.17 |
| plain | fall_transition | 0.1 | 20 | 2.6132 | 2.7282 | -4.22 |
| plain | cell_rise | 0.1 | 50 | 5.8891 | 7.5201 | -21.69 |
| plain | cell_fall | 0.1 | 50 | 6.3417 | 7.4260 | -14.60 |
| plain | rise_transition | 0.1 | 50 | 4.9458 | 5.7485 | -13.96 |
| plain | fall_transition | 0.1 | 50 | 3.5528 | 3.8270 | -7.17 |

## OE_N to PAD, three_state_enable

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 3.2654 | 3.1925 | +2.28 |
| extracted | cell_fall | 0.1 | 0.01 | 3.9085 | 3.6475 | +7.16 |
| extracted | rise_transition | 0.1 | 0.01 | 1.2713 | 1.2355 | +2.90 |
| extracted | fall_transition | 0.1 | 0.01 | 1.0606 | 0.9041 | +17.30 |
| extracted | cell_rise | 0.1 | 0.1 | 3.3032 | 3.2415 | +1.90 |
| extracted | cell_fall | 0.1 | 0.1 | 3.9455 | 3.6719 | +7.45 |
| extracted | rise_transition | 0.1 | 0.1 | 1.2868 | 1.2467 | +3.22 |
| extracted | fall_transition | 0.1 | 0.1 | 1.0728 | 0.9124 | +17.58 |
| extracted | cell_rise | 0.1 | 0.5 | 3.4786 | 3.4088 | +2.05 |
| extracted | cell_fall | 0.1 | 0.5 | 4.0895 | 3.7672 | +8.56 |
| extracted | rise_transition | 0.1 | 0.5 | 1.3455 | 1.2870 | +4.55 |
| extracted | fall_transition | 0.1 | 0.5 | 1.1208 | 0.9449 | +18.62 |
| extracted | cell_rise | 0.1 | 1 | 3.6850 | 3.5279 | +4.45 |
| extracted | cell_fall | 0.1 | 1 | 4.2237 | 3.8610 | +9.39 |
| extracted | rise_transition | 0.1 | 1 | 1.4036 | 1.3100 | +7.14 |
| extracted | fall_transition | 0.1 | 1 | 1.1711 | 0.9784 | +19.69 |
| extracted | cell_rise | 0.1 | 5 | 4.4017 | 4.1059 | +7.21 |
| extracted | cell_fall | 0.1 | 5 | 4.8787 | 4.4414 | +9.84 |
| extracted | rise_transition | 0.1 | 5 | 1.5614 | 1.5191 | +2.79 |
| extracted | fall_transition | 0.1 | 5 | 1.4813 | 1.3916 | +6.45 |
| extracted | cell_rise | 0.1 | 20 | 5.6283 | 5.4272 | +3.70 |
| extracted | cell_fall | 0.1 | 20 | 6.5491 | 5.9407 | +10.24 |
| extracted | rise_transition | 0.1 | 20 | 2.4597 | 2.6211 | -6.16 |
| extracted | fall_transition | 0.1 | 20 | 3.1770 | 2.7449 | +15.74 |
| extracted | cell_rise | 0.1 | 50 | 7.7089 | 7.6108 | +1.29 |
| extracted | cell_fall | 0.1 | 50 | 8.8966 | 7.7300 | +15.09 |
| extracted | rise_transition | 0.1 | 50 | 5.3423 | 5.7527 | -7.14 |
| extracted | fall_transition | 0.1 | 50 | 4.6468 | 3.8416 | +20.96 |
| plain | cell_rise | 0.1 | 0.01 | 1.8243 | 3.1925 | -42.86 |
| plain | cell_fall | 0.1 | 0.01 | 2.0962 | 3.6475 | -42.53 |
| plain | rise_transition | 0.1 | 0.01 | 0.5883 | 1.2355 | -52.39 |
| plain | fall_transition | 0.1 | 0.01 | 0.5102 | 0.9041 | -43.57 |
| plain | cell_rise | 0.1 | 0.1 | 1.8639 | 3.2415 | -42.50 |
| plain | cell_fall | 0.1 | 0.1 | 2.1388 | 3.6719 | -41.75 |
| plain | rise_transition | 0.1 | 0.1 | 0.6416 | 1.2467 | -48.53 |
| plain | fall_transition | 0.1 | 0.1 | 0.5863 | 0.9124 | -35.74 |
| plain | cell_rise | 0.1 | 0.5 | 2.0444 | 3.4088 | -40.03 |
| plain | cell_fall | 0.1 | 0.5 | 2.3286 | 3.7672 | -38.19 |
| plain | rise_transition | 0.1 | 0.5 | 0.7337 | 1.2870 | -42.99 |
| plain | fall_transition | 0.1 | 0.5 | 0.7081 | 0.9449 | -25.06 |
| plain | cell_rise | 0.1 | 1 | 2.2589 | 3.5279 | -35.97 |
| plain | cell_fall | 0.1 | 1 | 2.5447 | 3.8610 | -34.09 |
| plain | rise_transition | 0.1 | 1 | 0.8028 | 1.3100 | -38.72 |
| plain | fall_transition | 0.1 | 1 | 0.7676 | 0.9784 | -21.54 |
| plain | cell_rise | 0.1 | 5 | 2.8894 | 4.1059 | -29.63 |
| plain | cell_fall | 0.1 | 5 | 3.1860 | 4.4414 | -28.27 |
| plain | rise_transition | 0.1 | 5 | 0.9521 | 1.5191 | -37.32 |
| plain | fall_transition | 0.1 | 5 | 1.0503 | 1.3916 | -24.53 |
| plain | cell_rise | 0.1 | 20 | 3.9650 | 5.4272 | -26.94 |
| plain | cell_fall | 0.1 | 20 | 4.7847 | 5.9407 | -19.46 |
| plain | rise_transition | 0.1 | 20 | 2.1190 | 2.6211 | -19.16 |
| plain | fall_transition | 0.1 | 20 | 2.6322 | 2.7449 | -4.11 |
| plain | cell_rise | 0.1 | 50 | 5.9151 | 7.6108 | -22.28 |
| plain | cell_fall | 0.1 | 50 | 6.6254 | 7.7300 | -14.29 |
| plain | rise_transition | 0.1 | 50 | 4.9416 | 5.7527 | -14.10 |
| plain | fall_transition | 0.1 | 50 | 3.5730 | 3.8416 | -6.99 |

## OE_N to PAD, three_state_disable

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 2.4001 | 2.3371 | +2.70 |
| extracted | cell_fall | 0.1 | 0.01 | 2.4773 | 2.3131 | +7.10 |
| extracted | cell_rise | 0.1 | 0.1 | 2.4001 | 2.3371 | +2.70 |
| extracted | cell_fall | 0.1 | 0.1 | 2.4773 | 2.3132 | +7.09 |
| extracted | cell_rise | 0.1 | 0.5 | 2.4001 | 2.3371 | +2.70 |
| extracted | cell_fall | 0.1 | 0.5 | 2.4773 | 2.3132 | +7.09 |
| extracted | cell_rise | 0.1 | 1 | 2.4001 | 2.3371 | +2.70 |
| extracted | cell_fall | 0.1 | 1 | 2.4773 | 2.3132 | +7.09 |
| extracted | cell_rise | 0.1 | 5 | 2.4001 | 2.3371 | +2.70 |
| extracted | cell_fall | 0.1 | 5 | 2.4773 | 2.3132 | +7.09 |
| extracted | cell_rise | 0.1 | 20 | 2.4001 | 2.3371 | +2.70 |
| extracted | cell_fall | 0.1 | 20 | 2.4773 | 2.3132 | +7.09 |
| extracted | cell_rise | 0.1 | 50 | 2.4001 | 2.3371 | +2.70 |
| extracted | cell_fall | 0.1 | 50 | 2.4773 | 2.3132 | +7.09 |
| plain | cell_rise | 0.1 | 0.01 | 1.6114 | 2.3371 | -31.05 |
| plain | cell_fall | 0.1 | 0.01 | 1.4861 | 2.3131 | -35.75 |
| plain | cell_rise | 0.1 | 0.1 | 1.6114 | 2.3371 | -31.05 |
| plain | cell_fall | 0.1 | 0.1 | 1.4861 | 2.3132 | -35.76 |
| plain | cell_rise | 0.1 | 0.5 | 1.6114 | 2.3371 | -31.05 |
| plain | cell_fall | 0.1 | 0.5 | 1.4861 | 2.3132 | -35.76 |
| plain | cell_rise | 0.1 | 1 | 1.6114 | 2.3371 | -31.05 |
| plain | cell_fall | 0.1 | 1 | 1.4861 | 2.3132 | -35.76 |
| plain | cell_rise | 0.1 | 5 | 1.6114 | 2.3371 | -31.05 |
| plain | cell_fall | 0.1 | 5 | 1.4861 | 2.3132 | -35.76 |
| plain | cell_rise | 0.1 | 20 | 1.6114 | 2.3371 | -31.05 |
| plain | cell_fall | 0.1 | 20 | 1.4861 | 2.3132 | -35.76 |
| plain | cell_rise | 0.1 | 50 | 1.6114 | 2.3371 | -31.05 |
| plain | cell_fall | 0.1 | 50 | 1.4861 | 2.3132 | -35.76 |

## PAD to IN

| Netlist class | Kind | Slew (ns) | Load on IN (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 1.3055 | 1.1732 | +11.27 |
| extracted | cell_fall | 0.1 | 0.01 | 1.4731 | 1.3350 | +10.34 |
| extracted | rise_transition | 0.1 | 0.01 | 0.0904 | 0.0748 | +20.80 |
| extracted | fall_transition | 0.1 | 0.01 | 0.0972 | 0.0884 | +9.95 |
| extracted | cell_rise | 0.1 | 0.05 | 1.3410 | 1.2057 | +11.22 |
| extracted | cell_fall | 0.1 | 0.05 | 1.5096 | 1.3736 | +9.90 |
| extracted | rise_transition | 0.1 | 0.05 | 0.1333 | 0.1138 | +17.19 |
| extracted | fall_transition | 0.1 | 0.05 | 0.1261 | 0.1206 | +4.60 |
| extracted | cell_rise | 0.1 | 0.1 | 1.3835 | 1.2431 | +11.29 |
| extracted | cell_fall | 0.1 | 0.1 | 1.5483 | 1.4137 | +9.52 |
| extracted | rise_transition | 0.1 | 0.1 | 0.1879 | 0.1637 | +14.80 |
| extracted | fall_transition | 0.1 | 0.1 | 0.1574 | 0.1543 | +1.97 |
| extracted | cell_rise | 0.1 | 0.5 | 1.7149 | 1.5341 | +11.78 |
| extracted | cell_fall | 0.1 | 0.5 | 1.7775 | 1.6452 | +8.05 |
| extracted | rise_transition | 0.1 | 0.5 | 0.6373 | 0.5713 | +11.56 |
| extracted | fall_transition | 0.1 | 0.5 | 0.3766 | 0.3876 | -2.85 |
| extracted | cell_rise | 0.1 | 1 | 2.1257 | 1.8956 | +12.14 |
| extracted | cell_fall | 0.1 | 1 | 2.0125 | 1.8876 | +6.62 |
| extracted | rise_transition | 0.1 | 1 | 1.1966 | 1.0840 | +10.39 |
| extracted | fall_transition | 0.1 | 1 | 0.6436 | 0.6820 | -5.63 |
| extracted | cell_rise | 0.1 | 1.4 | 2.4541 | 2.1847 | +12.33 |
| extracted | cell_fall | 0.1 | 1.4 | 2.1919 | 2.0769 | +5.54 |
| extracted | rise_transition | 0.1 | 1.4 | 1.6435 | 1.4941 | +10.00 |
| extracted | fall_transition | 0.1 | 1.4 | 0.8616 | 0.9194 | -6.29 |
| extracted | cell_rise | 25 | 0.01 | 5.0660 | 5.4306 | -6.71 |
| extracted | cell_fall | 25 | 0.01 | 7.3297 | 6.9048 | +6.15 |
| extracted | rise_transition | 25 | 0.01 | 0.0903 | 0.0752 | +20.13 |
| extracted | fall_transition | 25 | 0.01 | 0.0979 | 0.0889 | +10.14 |
| extracted | cell_rise | 25 | 0.05 | 5.1015 | 5.4622 | -6.60 |
| extracted | cell_fall | 25 | 0.05 | 7.3677 | 6.9473 | +6.05 |
| extracted | rise_transition | 25 | 0.05 | 0.1333 | 0.1140 | +16.92 |
| extracted | fall_transition | 25 | 0.05 | 0.1269 | 0.1218 | +4.18 |
| extracted | cell_rise | 25 | 0.1 | 5.1440 | 5.5000 | -6.47 |
| extracted | cell_fall | 25 | 0.1 | 7.4072 | 6.9845 | +6.05 |
| extracted | rise_transition | 25 | 0.1 | 0.1879 | 0.1637 | +14.77 |
| extracted | fall_transition | 25 | 0.1 | 0.1588 | 0.1562 | +1.69 |
| extracted | cell_rise | 25 | 0.5 | 5.4756 | 5.7908 | -5.44 |
| extracted | cell_fall | 25 | 0.5 | 7.6372 | 7.2048 | +6.00 |
| extracted | rise_transition | 25 | 0.5 | 0.6417 | 0.5704 | +12.49 |
| extracted | fall_transition | 25 | 0.5 | 0.3770 | 0.3908 | -3.54 |
| extracted | cell_rise | 25 | 1 | 5.8869 | 6.1523 | -4.31 |
| extracted | cell_fall | 25 | 1 | 7.8720 | 7.4537 | +5.61 |
| extracted | rise_transition | 25 | 1 | 1.2057 | 1.0835 | +11.29 |
| extracted | fall_transition | 25 | 1 | 0.6456 | 0.6864 | -5.94 |
| extracted | cell_rise | 25 | 1.4 | 6.2155 | 6.4411 | -3.50 |
| extracted | cell_fall | 25 | 1.4 | 8.0521 | 7.6466 | +5.30 |
| extracted | rise_transition | 25 | 1.4 | 1.6606 | 1.4943 | +11.13 |
| extracted | fall_transition | 25 | 1.4 | 0.8633 | 0.9250 | -6.68 |
| plain | cell_rise | 0.1 | 0.01 | 0.7988 | 1.1732 | -31.91 |
| plain | cell_fall | 0.1 | 0.01 | 0.9042 | 1.3350 | -32.27 |
| plain | rise_transition | 0.1 | 0.01 | 0.0243 | 0.0748 | -67.59 |
| plain | fall_transition | 0.1 | 0.01 | 0.0338 | 0.0884 | -61.72 |
| plain | cell_rise | 0.1 | 0.05 | 0.8338 | 1.2057 | -30.85 |
| plain | cell_fall | 0.1 | 0.05 | 0.9525 | 1.3736 | -30.66 |
| plain | rise_transition | 0.1 | 0.05 | 0.0604 | 0.1138 | -46.95 |
| plain | fall_transition | 0.1 | 0.05 | 0.0711 | 0.1206 | -41.06 |
| plain | cell_rise | 0.1 | 0.1 | 0.8700 | 1.2431 | -30.02 |
| plain | cell_fall | 0.1 | 0.1 | 0.9954 | 1.4137 | -29.59 |
| plain | rise_transition | 0.1 | 0.1 | 0.1052 | 0.1637 | -35.74 |
| plain | fall_transition | 0.1 | 0.1 | 0.1048 | 0.1543 | -32.10 |
| plain | cell_rise | 0.1 | 0.5 | 1.1384 | 1.5341 | -25.79 |
| plain | cell_fall | 0.1 | 0.5 | 1.2182 | 1.6452 | -25.95 |
| plain | rise_transition | 0.1 | 0.5 | 0.4751 | 0.5713 | -16.84 |
| plain | fall_transition | 0.1 | 0.5 | 0.3327 | 0.3876 | -14.18 |
| plain | cell_rise | 0.1 | 1 | 1.4710 | 1.8956 | -22.40 |
| plain | cell_fall | 0.1 | 1 | 1.4560 | 1.8876 | -22.86 |
| plain | rise_transition | 0.1 | 1 | 0.9392 | 1.0840 | -13.36 |
| plain | fall_transition | 0.1 | 1 | 0.6223 | 0.6820 | -8.75 |
| plain | cell_rise | 0.1 | 1.4 | 1.7366 | 2.1847 | -20.51 |
| plain | cell_fall | 0.1 | 1.4 | 1.6435 | 2.0769 | -20.87 |
| plain | rise_transition | 0.1 | 1.4 | 1.3118 | 1.4941 | -12.21 |
| plain | fall_transition | 0.1 | 1.4 | 0.8584 | 0.9194 | -6.64 |
| plain | cell_rise | 25 | 0.01 | 5.0171 | 5.4306 | -7.61 |
| plain | cell_fall | 25 | 0.01 | 6.0322 | 6.9048 | -12.64 |
| plain | rise_transition | 25 | 0.01 | 0.0243 | 0.0752 | -67.75 |
| plain | fall_transition | 25 | 0.01 | 0.0340 | 0.0889 | -61.74 |
| plain | cell_rise | 25 | 0.05 | 5.0521 | 5.4622 | -7.51 |
| plain | cell_fall | 25 | 0.05 | 6.0814 | 6.9473 | -12.46 |
| plain | rise_transition | 25 | 0.05 | 0.0603 | 0.1140 | -47.08 |
| plain | fall_transition | 25 | 0.05 | 0.0717 | 0.1218 | -41.15 |
| plain | cell_rise | 25 | 0.1 | 5.0883 | 5.5000 | -7.49 |
| plain | cell_fall | 25 | 0.1 | 6.1240 | 6.9845 | -12.32 |
| plain | rise_transition | 25 | 0.1 | 0.1051 | 0.1637 | -35.79 |
| plain | fall_transition | 25 | 0.1 | 0.1045 | 0.1562 | -33.05 |
| plain | cell_rise | 25 | 0.5 | 5.3569 | 5.7908 | -7.49 |
| plain | cell_fall | 25 | 0.5 | 6.3472 | 7.2048 | -11.90 |
| plain | rise_transition | 25 | 0.5 | 0.4758 | 0.5704 | -16.59 |
| plain | fall_transition | 25 | 0.5 | 0.3327 | 0.3908 | -14.88 |
| plain | cell_rise | 25 | 1 | 5.6895 | 6.1523 | -7.52 |
| plain | cell_fall | 25 | 1 | 6.5853 | 7.4537 | -11.65 |
| plain | rise_transition | 25 | 1 | 0.9516 | 1.0835 | -12.17 |
| plain | fall_transition | 25 | 1 | 0.6231 | 0.6864 | -9.22 |
| plain | cell_rise | 25 | 1.4 | 5.9554 | 6.4411 | -7.54 |
| plain | cell_fall | 25 | 1.4 | 6.7734 | 7.6466 | -11.42 |
| plain | rise_transition | 25 | 1.4 | 1.3262 | 1.4943 | -11.25 |
| plain | fall_transition | 25 | 1.4 | 0.8635 | 0.9250 | -6.66 |

## Disable at other shares of the on current

The same disable run of each netlist, read where the current has fallen to each share of its on value (ns). The disable tables use 0.001 (the kit header's zstate_leak_threshold_pct). The kit's disable at the lightest load is 2.3371 ns (cell_rise) and 2.3131 ns (cell_fall).

| Netlist class | Share | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|
| extracted | 0.5 | 1.7894 | 1.5269 |
| extracted | 0.1 | 1.9903 | 1.6990 |
| extracted | 0.01 | 2.1258 | 1.9451 |
| extracted | 0.001 | 2.4001 | 2.4773 |
| plain | 0.5 | 1.2708 | 1.0724 |
| plain | 0.1 | 1.4048 | 1.1824 |
| plain | 0.01 | 1.5006 | 1.3064 |
| plain | 0.001 | 1.6114 | 1.4861 |
