# Kit comparison of the pad's arcs

This report was written by run `knownpad compare --corner tt:25 --models /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice` on the models of `/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice`.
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
These models make no view, so no median below is judged. The bounds are those that the views'
own models are held to at a corner without a measured model-set shift.

## Median error

| Arc | Netlist class | Rows | Median of absolute error (%) | Signed median (%) | Bound (%) | Within bound |
|---|---|---|---|---|---|---|
| OUT-PAD | extracted | 28 | 5.38 | +5.01 | 10 | yes |
| OUT-PAD | plain | 28 | 35.11 | -35.11 | 25 | no |
| enable | extracted | 28 | 5.14 | +4.75 | 10 | yes |
| enable | plain | 28 | 36.18 | -36.18 | 25 | no |
| disable | extracted | 14 | 2.23 | +2.23 | 10 | yes |
| disable | plain | 14 | 35.34 | -35.34 | 25 | no |
| PAD-IN | extracted | 48 | 5.17 | +3.71 | 10 | yes |
| PAD-IN | plain | 48 | 22.15 | -22.15 | 25 | yes |

## OUT to PAD

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 3.1286 | 3.1277 | +0.03 |
| extracted | cell_fall | 0.1 | 0.01 | 3.5254 | 3.3604 | +4.91 |
| extracted | rise_transition | 0.1 | 0.01 | 1.2212 | 1.2040 | +1.43 |
| extracted | fall_transition | 0.1 | 0.01 | 0.9536 | 0.8430 | +13.12 |
| extracted | cell_rise | 0.1 | 0.1 | 3.1678 | 3.1743 | -0.20 |
| extracted | cell_fall | 0.1 | 0.1 | 3.5573 | 3.3837 | +5.13 |
| extracted | rise_transition | 0.1 | 0.1 | 1.2347 | 1.2144 | +1.67 |
| extracted | fall_transition | 0.1 | 0.1 | 0.9641 | 0.8527 | +13.07 |
| extracted | cell_rise | 0.1 | 0.5 | 3.3416 | 3.3310 | +0.32 |
| extracted | cell_fall | 0.1 | 0.5 | 3.6721 | 3.4764 | +5.63 |
| extracted | rise_transition | 0.1 | 0.5 | 1.2882 | 1.2507 | +3.00 |
| extracted | fall_transition | 0.1 | 0.5 | 1.0063 | 0.8814 | +14.16 |
| extracted | cell_rise | 0.1 | 1 | 3.5398 | 3.4460 | +2.72 |
| extracted | cell_fall | 0.1 | 1 | 3.7895 | 3.5692 | +6.17 |
| extracted | rise_transition | 0.1 | 1 | 1.3411 | 1.2694 | +5.65 |
| extracted | fall_transition | 0.1 | 1 | 1.0516 | 0.9198 | +14.33 |
| extracted | cell_rise | 0.1 | 5 | 4.2180 | 4.0127 | +5.12 |
| extracted | cell_fall | 0.1 | 5 | 4.4163 | 4.1467 | +6.50 |
| extracted | rise_transition | 0.1 | 5 | 1.4645 | 1.4754 | -0.74 |
| extracted | fall_transition | 0.1 | 5 | 1.4044 | 1.3521 | +3.87 |
| extracted | cell_rise | 0.1 | 20 | 5.3929 | 5.3334 | +1.12 |
| extracted | cell_fall | 0.1 | 20 | 6.0758 | 5.6442 | +7.65 |
| extracted | rise_transition | 0.1 | 20 | 2.3517 | 2.6103 | -9.90 |
| extracted | fall_transition | 0.1 | 20 | 3.1568 | 2.7282 | +15.71 |
| extracted | cell_rise | 0.1 | 50 | 7.3499 | 7.5201 | -2.26 |
| extracted | cell_fall | 0.1 | 50 | 8.4166 | 7.4260 | +13.34 |
| extracted | rise_transition | 0.1 | 50 | 5.1111 | 5.7485 | -11.09 |
| extracted | fall_transition | 0.1 | 50 | 4.6379 | 3.8270 | +21.19 |
| plain | cell_rise | 0.1 | 0.01 | 1.7605 | 3.1277 | -43.71 |
| plain | cell_fall | 0.1 | 0.01 | 1.8251 | 3.3604 | -45.69 |
| plain | rise_transition | 0.1 | 0.01 | 0.5788 | 1.2040 | -51.92 |
| plain | fall_transition | 0.1 | 0.01 | 0.5094 | 0.8430 | -39.58 |
| plain | cell_rise | 0.1 | 0.1 | 1.8014 | 3.1743 | -43.25 |
| plain | cell_fall | 0.1 | 0.1 | 1.8729 | 3.3837 | -44.65 |
| plain | rise_transition | 0.1 | 0.1 | 0.6197 | 1.2144 | -48.97 |
| plain | fall_transition | 0.1 | 0.1 | 0.5632 | 0.8527 | -33.95 |
| plain | cell_rise | 0.1 | 0.5 | 1.9791 | 3.3310 | -40.59 |
| plain | cell_fall | 0.1 | 0.5 | 2.0620 | 3.4764 | -40.69 |
| plain | rise_transition | 0.1 | 0.5 | 0.6973 | 1.2507 | -44.25 |
| plain | fall_transition | 0.1 | 0.5 | 0.6375 | 0.8814 | -27.68 |
| plain | cell_rise | 0.1 | 1 | 2.1960 | 3.4460 | -36.27 |
| plain | cell_fall | 0.1 | 1 | 2.2601 | 3.5692 | -36.68 |
| plain | rise_transition | 0.1 | 1 | 0.7605 | 1.2694 | -40.09 |
| plain | fall_transition | 0.1 | 1 | 0.6867 | 0.9198 | -25.35 |
| plain | cell_rise | 0.1 | 5 | 2.7848 | 4.0127 | -30.60 |
| plain | cell_fall | 0.1 | 5 | 2.8595 | 4.1467 | -31.04 |
| plain | rise_transition | 0.1 | 5 | 0.8914 | 1.4754 | -39.58 |
| plain | fall_transition | 0.1 | 5 | 1.0080 | 1.3521 | -25.45 |
| plain | cell_rise | 0.1 | 20 | 3.8250 | 5.3334 | -28.28 |
| plain | cell_fall | 0.1 | 20 | 4.4670 | 5.6442 | -20.86 |
| plain | rise_transition | 0.1 | 20 | 2.0075 | 2.6103 | -23.09 |
| plain | fall_transition | 0.1 | 20 | 2.6148 | 2.7282 | -4.16 |
| plain | cell_rise | 0.1 | 50 | 5.6434 | 7.5201 | -24.96 |
| plain | cell_fall | 0.1 | 50 | 6.3068 | 7.4260 | -15.07 |
| plain | rise_transition | 0.1 | 50 | 4.6675 | 5.7485 | -18.81 |
| plain | fall_transition | 0.1 | 50 | 3.5623 | 3.8270 | -6.92 |

## OE_N to PAD, three_state_enable

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 3.1856 | 3.1925 | -0.22 |
| extracted | cell_fall | 0.1 | 0.01 | 3.8261 | 3.6475 | +4.90 |
| extracted | rise_transition | 0.1 | 0.01 | 1.2497 | 1.2355 | +1.15 |
| extracted | fall_transition | 0.1 | 0.01 | 1.0262 | 0.9041 | +13.50 |
| extracted | cell_rise | 0.1 | 0.1 | 3.2256 | 3.2415 | -0.49 |
| extracted | cell_fall | 0.1 | 0.1 | 3.8625 | 3.6719 | +5.19 |
| extracted | rise_transition | 0.1 | 0.1 | 1.2640 | 1.2467 | +1.39 |
| extracted | fall_transition | 0.1 | 0.1 | 1.0379 | 0.9124 | +13.76 |
| extracted | cell_rise | 0.1 | 0.5 | 3.3932 | 3.4088 | -0.46 |
| extracted | cell_fall | 0.1 | 0.5 | 3.9926 | 3.7672 | +5.98 |
| extracted | rise_transition | 0.1 | 0.5 | 1.3204 | 1.2870 | +2.59 |
| extracted | fall_transition | 0.1 | 0.5 | 1.0845 | 0.9449 | +14.78 |
| extracted | cell_rise | 0.1 | 1 | 3.5966 | 3.5279 | +1.95 |
| extracted | cell_fall | 0.1 | 1 | 4.1195 | 3.8610 | +6.69 |
| extracted | rise_transition | 0.1 | 1 | 1.3768 | 1.3100 | +5.10 |
| extracted | fall_transition | 0.1 | 1 | 1.1338 | 0.9784 | +15.89 |
| extracted | cell_rise | 0.1 | 5 | 4.2945 | 4.1059 | +4.60 |
| extracted | cell_fall | 0.1 | 5 | 4.7643 | 4.4414 | +7.27 |
| extracted | rise_transition | 0.1 | 5 | 1.5244 | 1.5191 | +0.35 |
| extracted | fall_transition | 0.1 | 5 | 1.4541 | 1.3916 | +4.49 |
| extracted | cell_rise | 0.1 | 20 | 5.4769 | 5.4272 | +0.92 |
| extracted | cell_fall | 0.1 | 20 | 6.4477 | 5.9407 | +8.53 |
| extracted | rise_transition | 0.1 | 20 | 2.3625 | 2.6211 | -9.87 |
| extracted | fall_transition | 0.1 | 20 | 3.1727 | 2.7449 | +15.59 |
| extracted | cell_rise | 0.1 | 50 | 7.4409 | 7.6108 | -2.23 |
| extracted | cell_fall | 0.1 | 50 | 8.8319 | 7.7300 | +14.25 |
| extracted | rise_transition | 0.1 | 50 | 5.0800 | 5.7527 | -11.69 |
| extracted | fall_transition | 0.1 | 50 | 4.6540 | 3.8416 | +21.15 |
| plain | cell_rise | 0.1 | 0.01 | 1.7751 | 3.1925 | -44.40 |
| plain | cell_fall | 0.1 | 0.01 | 2.0434 | 3.6475 | -43.98 |
| plain | rise_transition | 0.1 | 0.01 | 0.5779 | 1.2355 | -53.22 |
| plain | fall_transition | 0.1 | 0.01 | 0.5062 | 0.9041 | -44.02 |
| plain | cell_rise | 0.1 | 0.1 | 1.8178 | 3.2415 | -43.92 |
| plain | cell_fall | 0.1 | 0.1 | 2.0889 | 3.6719 | -43.11 |
| plain | rise_transition | 0.1 | 0.1 | 0.6303 | 1.2467 | -49.44 |
| plain | fall_transition | 0.1 | 0.1 | 0.5782 | 0.9124 | -36.63 |
| plain | cell_rise | 0.1 | 0.5 | 1.9879 | 3.4088 | -41.68 |
| plain | cell_fall | 0.1 | 0.5 | 2.2680 | 3.7672 | -39.80 |
| plain | rise_transition | 0.1 | 0.5 | 0.7189 | 1.2870 | -44.14 |
| plain | fall_transition | 0.1 | 0.5 | 0.6804 | 0.9449 | -27.99 |
| plain | cell_rise | 0.1 | 1 | 2.1998 | 3.5279 | -37.65 |
| plain | cell_fall | 0.1 | 1 | 2.4811 | 3.8610 | -35.74 |
| plain | rise_transition | 0.1 | 1 | 0.7858 | 1.3100 | -40.02 |
| plain | fall_transition | 0.1 | 1 | 0.7380 | 0.9784 | -24.58 |
| plain | cell_rise | 0.1 | 5 | 2.8160 | 4.1059 | -31.42 |
| plain | cell_fall | 0.1 | 5 | 3.1044 | 4.4414 | -30.10 |
| plain | rise_transition | 0.1 | 5 | 0.9228 | 1.5191 | -39.25 |
| plain | fall_transition | 0.1 | 5 | 1.0345 | 1.3916 | -25.66 |
| plain | cell_rise | 0.1 | 20 | 3.8484 | 5.4272 | -29.09 |
| plain | cell_fall | 0.1 | 20 | 4.7255 | 5.9407 | -20.46 |
| plain | rise_transition | 0.1 | 20 | 2.0212 | 2.6211 | -22.89 |
| plain | fall_transition | 0.1 | 20 | 2.6316 | 2.7449 | -4.13 |
| plain | cell_rise | 0.1 | 50 | 5.7067 | 7.6108 | -25.02 |
| plain | cell_fall | 0.1 | 50 | 6.5875 | 7.7300 | -14.78 |
| plain | rise_transition | 0.1 | 50 | 4.7132 | 5.7527 | -18.07 |
| plain | fall_transition | 0.1 | 50 | 3.5775 | 3.8416 | -6.87 |

## OE_N to PAD, three_state_disable

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 2.3475 | 2.3371 | +0.45 |
| extracted | cell_fall | 0.1 | 0.01 | 2.4059 | 2.3131 | +4.01 |
| extracted | cell_rise | 0.1 | 0.1 | 2.3475 | 2.3371 | +0.45 |
| extracted | cell_fall | 0.1 | 0.1 | 2.4059 | 2.3132 | +4.01 |
| extracted | cell_rise | 0.1 | 0.5 | 2.3475 | 2.3371 | +0.45 |
| extracted | cell_fall | 0.1 | 0.5 | 2.4059 | 2.3132 | +4.01 |
| extracted | cell_rise | 0.1 | 1 | 2.3475 | 2.3371 | +0.45 |
| extracted | cell_fall | 0.1 | 1 | 2.4059 | 2.3132 | +4.01 |
| extracted | cell_rise | 0.1 | 5 | 2.3475 | 2.3371 | +0.45 |
| extracted | cell_fall | 0.1 | 5 | 2.4059 | 2.3132 | +4.01 |
| extracted | cell_rise | 0.1 | 20 | 2.3475 | 2.3371 | +0.45 |
| extracted | cell_fall | 0.1 | 20 | 2.4059 | 2.3132 | +4.01 |
| extracted | cell_rise | 0.1 | 50 | 2.3475 | 2.3371 | +0.45 |
| extracted | cell_fall | 0.1 | 50 | 2.4059 | 2.3132 | +4.01 |
| plain | cell_rise | 0.1 | 0.01 | 1.5720 | 2.3371 | -32.73 |
| plain | cell_fall | 0.1 | 0.01 | 1.4355 | 2.3131 | -37.94 |
| plain | cell_rise | 0.1 | 0.1 | 1.5720 | 2.3371 | -32.73 |
| plain | cell_fall | 0.1 | 0.1 | 1.4355 | 2.3132 | -37.94 |
| plain | cell_rise | 0.1 | 0.5 | 1.5720 | 2.3371 | -32.73 |
| plain | cell_fall | 0.1 | 0.5 | 1.4355 | 2.3132 | -37.94 |
| plain | cell_rise | 0.1 | 1 | 1.5720 | 2.3371 | -32.73 |
| plain | cell_fall | 0.1 | 1 | 1.4355 | 2.3132 | -37.94 |
| plain | cell_rise | 0.1 | 5 | 1.5720 | 2.3371 | -32.73 |
| plain | cell_fall | 0.1 | 5 | 1.4355 | 2.3132 | -37.94 |
| plain | cell_rise | 0.1 | 20 | 1.5720 | 2.3371 | -32.73 |
| plain | cell_fall | 0.1 | 20 | 1.4355 | 2.3132 | -37.94 |
| plain | cell_rise | 0.1 | 50 | 1.5720 | 2.3371 | -32.73 |
| plain | cell_fall | 0.1 | 50 | 1.4355 | 2.3132 | -37.94 |

## PAD to IN

| Netlist class | Kind | Slew (ns) | Load on IN (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 1.2760 | 1.1732 | +8.76 |
| extracted | cell_fall | 0.1 | 0.01 | 1.4329 | 1.3350 | +7.33 |
| extracted | rise_transition | 0.1 | 0.01 | 0.0849 | 0.0748 | +13.48 |
| extracted | fall_transition | 0.1 | 0.01 | 0.0930 | 0.0884 | +5.22 |
| extracted | cell_rise | 0.1 | 0.05 | 1.3094 | 1.2057 | +8.60 |
| extracted | cell_fall | 0.1 | 0.05 | 1.4683 | 1.3736 | +6.89 |
| extracted | rise_transition | 0.1 | 0.05 | 0.1257 | 0.1138 | +10.52 |
| extracted | fall_transition | 0.1 | 0.05 | 0.1193 | 0.1206 | -1.01 |
| extracted | cell_rise | 0.1 | 0.1 | 1.3499 | 1.2431 | +8.59 |
| extracted | cell_fall | 0.1 | 0.1 | 1.5051 | 1.4137 | +6.46 |
| extracted | rise_transition | 0.1 | 0.1 | 0.1770 | 0.1637 | +8.15 |
| extracted | fall_transition | 0.1 | 0.1 | 0.1497 | 0.1543 | -3.00 |
| extracted | cell_rise | 0.1 | 0.5 | 1.6644 | 1.5341 | +8.50 |
| extracted | cell_fall | 0.1 | 0.5 | 1.7242 | 1.6452 | +4.80 |
| extracted | rise_transition | 0.1 | 0.5 | 0.6023 | 0.5713 | +5.43 |
| extracted | fall_transition | 0.1 | 0.5 | 0.3585 | 0.3876 | -7.51 |
| extracted | cell_rise | 0.1 | 1 | 2.0548 | 1.8956 | +8.39 |
| extracted | cell_fall | 0.1 | 1 | 1.9500 | 1.8876 | +3.31 |
| extracted | rise_transition | 0.1 | 1 | 1.1306 | 1.0840 | +4.30 |
| extracted | fall_transition | 0.1 | 1 | 0.6159 | 0.6820 | -9.69 |
| extracted | cell_rise | 0.1 | 1.4 | 2.3666 | 2.1847 | +8.33 |
| extracted | cell_fall | 0.1 | 1.4 | 2.1230 | 2.0769 | +2.22 |
| extracted | rise_transition | 0.1 | 1.4 | 1.5556 | 1.4941 | +4.11 |
| extracted | fall_transition | 0.1 | 1.4 | 0.8236 | 0.9194 | -10.42 |
| extracted | cell_rise | 25 | 0.01 | 5.5493 | 5.4306 | +2.19 |
| extracted | cell_fall | 25 | 0.01 | 7.0309 | 6.9048 | +1.83 |
| extracted | rise_transition | 25 | 0.01 | 0.0848 | 0.0752 | +12.71 |
| extracted | fall_transition | 25 | 0.01 | 0.0933 | 0.0889 | +5.01 |
| extracted | cell_rise | 25 | 0.05 | 5.5830 | 5.4622 | +2.21 |
| extracted | cell_fall | 25 | 0.05 | 7.0661 | 6.9473 | +1.71 |
| extracted | rise_transition | 25 | 0.05 | 0.1255 | 0.1140 | +10.02 |
| extracted | fall_transition | 25 | 0.05 | 0.1206 | 0.1218 | -1.01 |
| extracted | cell_rise | 25 | 0.1 | 5.6232 | 5.5000 | +2.24 |
| extracted | cell_fall | 25 | 0.1 | 7.1035 | 6.9845 | +1.70 |
| extracted | rise_transition | 25 | 0.1 | 0.1770 | 0.1637 | +8.08 |
| extracted | fall_transition | 25 | 0.1 | 0.1511 | 0.1562 | -3.22 |
| extracted | cell_rise | 25 | 0.5 | 5.9379 | 5.7908 | +2.54 |
| extracted | cell_fall | 25 | 0.5 | 7.3228 | 7.2048 | +1.64 |
| extracted | rise_transition | 25 | 0.5 | 0.6066 | 0.5704 | +6.34 |
| extracted | fall_transition | 25 | 0.5 | 0.3594 | 0.3908 | -8.05 |
| extracted | cell_rise | 25 | 1 | 6.3281 | 6.1523 | +2.86 |
| extracted | cell_fall | 25 | 1 | 7.5490 | 7.4537 | +1.28 |
| extracted | rise_transition | 25 | 1 | 1.1334 | 1.0835 | +4.61 |
| extracted | fall_transition | 25 | 1 | 0.6166 | 0.6864 | -10.17 |
| extracted | cell_rise | 25 | 1.4 | 6.6411 | 6.4411 | +3.10 |
| extracted | cell_fall | 25 | 1.4 | 7.7222 | 7.6466 | +0.99 |
| extracted | rise_transition | 25 | 1.4 | 1.5707 | 1.4943 | +5.11 |
| extracted | fall_transition | 25 | 1.4 | 0.8260 | 0.9250 | -10.70 |
| plain | cell_rise | 0.1 | 0.01 | 0.7815 | 1.1732 | -33.39 |
| plain | cell_fall | 0.1 | 0.01 | 0.8806 | 1.3350 | -34.04 |
| plain | rise_transition | 0.1 | 0.01 | 0.0227 | 0.0748 | -69.72 |
| plain | fall_transition | 0.1 | 0.01 | 0.0322 | 0.0884 | -63.61 |
| plain | cell_rise | 0.1 | 0.05 | 0.8146 | 1.2057 | -32.44 |
| plain | cell_fall | 0.1 | 0.05 | 0.9266 | 1.3736 | -32.54 |
| plain | rise_transition | 0.1 | 0.05 | 0.0566 | 0.1138 | -50.24 |
| plain | fall_transition | 0.1 | 0.05 | 0.0666 | 0.1206 | -44.78 |
| plain | cell_rise | 0.1 | 0.1 | 0.8489 | 1.2431 | -31.72 |
| plain | cell_fall | 0.1 | 0.1 | 0.9665 | 1.4137 | -31.64 |
| plain | rise_transition | 0.1 | 0.1 | 0.0996 | 0.1637 | -39.14 |
| plain | fall_transition | 0.1 | 0.1 | 0.0981 | 0.1543 | -36.47 |
| plain | cell_rise | 0.1 | 0.5 | 1.1047 | 1.5341 | -27.99 |
| plain | cell_fall | 0.1 | 0.5 | 1.1798 | 1.6452 | -28.29 |
| plain | rise_transition | 0.1 | 0.5 | 0.4515 | 0.5713 | -20.96 |
| plain | fall_transition | 0.1 | 0.5 | 0.3156 | 0.3876 | -18.59 |
| plain | cell_rise | 0.1 | 1 | 1.4215 | 1.8956 | -25.01 |
| plain | cell_fall | 0.1 | 1 | 1.4084 | 1.8876 | -25.39 |
| plain | rise_transition | 0.1 | 1 | 0.8890 | 1.0840 | -17.98 |
| plain | fall_transition | 0.1 | 1 | 0.5954 | 0.6820 | -12.70 |
| plain | cell_rise | 0.1 | 1.4 | 1.6747 | 2.1847 | -23.34 |
| plain | cell_fall | 0.1 | 1.4 | 1.5885 | 2.0769 | -23.51 |
| plain | rise_transition | 0.1 | 1.4 | 1.2411 | 1.4941 | -16.93 |
| plain | fall_transition | 0.1 | 1.4 | 0.8211 | 0.9194 | -10.70 |
| plain | cell_rise | 25 | 0.01 | 5.4811 | 5.4306 | +0.93 |
| plain | cell_fall | 25 | 0.01 | 5.7770 | 6.9048 | -16.33 |
| plain | rise_transition | 25 | 0.01 | 0.0225 | 0.0752 | -70.12 |
| plain | fall_transition | 25 | 0.01 | 0.0327 | 0.0889 | -63.20 |
| plain | cell_rise | 25 | 0.05 | 5.5144 | 5.4622 | +0.95 |
| plain | cell_fall | 25 | 0.05 | 5.8236 | 6.9473 | -16.17 |
| plain | rise_transition | 25 | 0.05 | 0.0566 | 0.1140 | -50.35 |
| plain | fall_transition | 25 | 0.05 | 0.0676 | 0.1218 | -44.50 |
| plain | cell_rise | 25 | 0.1 | 5.5485 | 5.5000 | +0.88 |
| plain | cell_fall | 25 | 0.1 | 5.8639 | 6.9845 | -16.04 |
| plain | rise_transition | 25 | 0.1 | 0.0992 | 0.1637 | -39.42 |
| plain | fall_transition | 25 | 0.1 | 0.0994 | 0.1562 | -36.35 |
| plain | cell_rise | 25 | 0.5 | 5.8042 | 5.7908 | +0.23 |
| plain | cell_fall | 25 | 0.5 | 6.0772 | 7.2048 | -15.65 |
| plain | rise_transition | 25 | 0.5 | 0.4518 | 0.5704 | -20.79 |
| plain | fall_transition | 25 | 0.5 | 0.3166 | 0.3908 | -19.00 |
| plain | cell_rise | 25 | 1 | 6.1212 | 6.1523 | -0.51 |
| plain | cell_fall | 25 | 1 | 6.3073 | 7.4537 | -15.38 |
| plain | rise_transition | 25 | 1 | 0.8946 | 1.0835 | -17.43 |
| plain | fall_transition | 25 | 1 | 0.5962 | 0.6864 | -13.13 |
| plain | cell_rise | 25 | 1.4 | 6.3742 | 6.4411 | -1.04 |
| plain | cell_fall | 25 | 1.4 | 6.4864 | 7.6466 | -15.17 |
| plain | rise_transition | 25 | 1.4 | 1.2646 | 1.4943 | -15.37 |
| plain | fall_transition | 25 | 1.4 | 0.8246 | 0.9250 | -10.86 |

## Disable at other shares of the on current

The same disable run of each netlist, read where the current has fallen to each share of its on value (ns). The disable tables use 0.001 (the kit header's zstate_leak_threshold_pct). The kit's disable at the lightest load is 2.3371 ns (cell_rise) and 2.3131 ns (cell_fall).

| Netlist class | Share | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|
| extracted | 0.5 | 1.7446 | 1.4847 |
| extracted | 0.1 | 1.9407 | 1.6454 |
| extracted | 0.01 | 2.0818 | 1.8811 |
| extracted | 0.001 | 2.3475 | 2.4059 |
| plain | 0.5 | 1.2382 | 1.0432 |
| plain | 0.1 | 1.3690 | 1.1452 |
| plain | 0.01 | 1.4667 | 1.2626 |
| plain | 0.001 | 1.5720 | 1.4355 |
