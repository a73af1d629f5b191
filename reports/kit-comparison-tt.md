# Kit comparison of the pad's arcs

This report was written by run `knownpad compare --corner tt:25 --from-record build/runs/compare_tt_25/record.json`.
Every measured delay and slew is compared with the kit table of the same arc type,
read at the measured input slew and at the outside load plus the pad capacitance
of the same header, because the kit indexes its tables by total net capacitance.
The disable has no load axis, so its one value for each slew is compared with the kit's
disable table at every load.
The error is (measured - kit) / kit in percent.

Kit values are read from `sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` for the condition `!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW`.
Kit values are read from `sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` for the condition `DM[2] & DM[1] & !DM[0] & !SLOW`.

## Median error

| Arc | Netlist class | Rows | Median of absolute error (%) | Bound (%) | Within bound |
|---|---|---|---|---|---|
| OUT-PAD | extracted | 28 | 7.47 | 10 | yes |
| OUT-PAD | plain | 28 | 33.43 | 25 | no |
| enable | extracted | 28 | 7.15 | 10 | yes |
| enable | plain | 28 | 34.91 | 25 | no |
| disable | extracted | 14 | 20.78 | 10 | no |
| disable | plain | 14 | 44.49 | 25 | no |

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
| plain | cell_rise | 0.1 | 0.5 | 2.0385 | 3.3310 | -38.80 |
| plain | cell_fall | 0.1 | 0.5 | 2.1173 | 3.4764 | -39.10 |
| plain | rise_transition | 0.1 | 0.5 | 0.7120 | 1.2507 | -43.08 |
| plain | fall_transition | 0.1 | 0.5 | 0.6567 | 0.8814 | -25.49 |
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
| plain | cell_rise | 0.1 | 50 | 5.8634 | 7.5201 | -22.03 |
| plain | cell_fall | 0.1 | 50 | 6.3425 | 7.4260 | -14.59 |
| plain | rise_transition | 0.1 | 50 | 4.8940 | 5.7485 | -14.86 |
| plain | fall_transition | 0.1 | 50 | 3.5527 | 3.8270 | -7.17 |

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
| plain | cell_fall | 0.1 | 50 | 6.6253 | 7.7300 | -14.29 |
| plain | rise_transition | 0.1 | 50 | 4.9416 | 5.7527 | -14.10 |
| plain | fall_transition | 0.1 | 50 | 3.5730 | 3.8416 | -6.99 |

## OE_N to PAD, three_state_disable

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 1.9883 | 2.3371 | -14.92 |
| extracted | cell_fall | 0.1 | 0.01 | 1.6972 | 2.3131 | -26.63 |
| extracted | cell_rise | 0.1 | 0.1 | 1.9883 | 2.3371 | -14.92 |
| extracted | cell_fall | 0.1 | 0.1 | 1.6972 | 2.3132 | -26.63 |
| extracted | cell_rise | 0.1 | 0.5 | 1.9883 | 2.3371 | -14.92 |
| extracted | cell_fall | 0.1 | 0.5 | 1.6972 | 2.3132 | -26.63 |
| extracted | cell_rise | 0.1 | 1 | 1.9883 | 2.3371 | -14.92 |
| extracted | cell_fall | 0.1 | 1 | 1.6972 | 2.3132 | -26.63 |
| extracted | cell_rise | 0.1 | 5 | 1.9883 | 2.3371 | -14.92 |
| extracted | cell_fall | 0.1 | 5 | 1.6972 | 2.3132 | -26.63 |
| extracted | cell_rise | 0.1 | 20 | 1.9883 | 2.3371 | -14.92 |
| extracted | cell_fall | 0.1 | 20 | 1.6972 | 2.3132 | -26.63 |
| extracted | cell_rise | 0.1 | 50 | 1.9883 | 2.3371 | -14.92 |
| extracted | cell_fall | 0.1 | 50 | 1.6972 | 2.3132 | -26.63 |
| plain | cell_rise | 0.1 | 0.01 | 1.4022 | 2.3371 | -40.00 |
| plain | cell_fall | 0.1 | 0.01 | 1.1801 | 2.3131 | -48.98 |
| plain | cell_rise | 0.1 | 0.1 | 1.4022 | 2.3371 | -40.00 |
| plain | cell_fall | 0.1 | 0.1 | 1.1801 | 2.3132 | -48.99 |
| plain | cell_rise | 0.1 | 0.5 | 1.4022 | 2.3371 | -40.00 |
| plain | cell_fall | 0.1 | 0.5 | 1.1801 | 2.3132 | -48.99 |
| plain | cell_rise | 0.1 | 1 | 1.4022 | 2.3371 | -40.00 |
| plain | cell_fall | 0.1 | 1 | 1.1801 | 2.3132 | -48.99 |
| plain | cell_rise | 0.1 | 5 | 1.4022 | 2.3371 | -40.00 |
| plain | cell_fall | 0.1 | 5 | 1.1801 | 2.3132 | -48.99 |
| plain | cell_rise | 0.1 | 20 | 1.4022 | 2.3371 | -40.00 |
| plain | cell_fall | 0.1 | 20 | 1.1801 | 2.3132 | -48.99 |
| plain | cell_rise | 0.1 | 50 | 1.4022 | 2.3371 | -40.00 |
| plain | cell_fall | 0.1 | 50 | 1.1801 | 2.3132 | -48.99 |

## Disable at other shares of the on current

The same disable run of each netlist, read where the current has fallen to each share of its on value (ns). The disable tables use 0.1. The kit's disable at the lightest load is 2.3371 ns (cell_rise) and 2.3131 ns (cell_fall).

| Netlist class | Share | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|
| extracted | 0.5 | 1.7873 | 1.5251 |
| extracted | 0.1 | 1.9883 | 1.6972 |
| extracted | 0.01 | 2.1232 | 1.9438 |
| extracted | 0.001 | 2.3976 | 2.4780 |
| plain | 0.5 | 1.2682 | 1.0701 |
| plain | 0.1 | 1.4022 | 1.1801 |
| plain | 0.01 | 1.4964 | 1.3054 |
| plain | 0.001 | 1.6089 | 1.4853 |
