# Kit comparison of the pad's arcs

This report was written by run `knownpad compare --corner ff:-40 --models /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice` on the models of `/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice`.
Every measured delay and slew is compared with the kit table of the same arc type,
read at the measured input slew and at the outside load plus the pad capacitance
of the same header, because the kit indexes its tables by total net capacitance.
The disable has no load axis, so its one value for each slew is compared with the kit's
disable table at every load.
PAD to IN is read at the load on IN alone, which the kit's table of IN indexes.
The error is (measured - kit) / kit in percent.

Kit values are read from `sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib` for the condition `!IB_MODE_SEL & !VTRIP_SEL`.
Kit values are read from `sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib` for the condition `!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW`.
Kit values are read from `sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib` for the condition `DM[2] & DM[1] & !DM[0] & !SLOW`.
These models make no view, so no median below is judged. The bounds are those that the views'
own models are held to at a corner without a measured model-set shift.

## Median error

| Arc | Netlist class | Rows | Median of absolute error (%) | Signed median (%) | Bound (%) | Within bound |
|---|---|---|---|---|---|---|
| OUT-PAD | extracted | 28 | 5.93 | +5.51 | 10 | yes |
| OUT-PAD | plain | 28 | 29.38 | -29.38 | 25 | no |
| enable | extracted | 28 | 6.62 | +5.90 | 10 | yes |
| enable | plain | 28 | 29.69 | -29.69 | 25 | no |
| disable | extracted | 14 | 3.73 | -1.84 | 10 | yes |
| disable | plain | 14 | 39.50 | -39.50 | 25 | no |
| PAD-IN | extracted | 48 | 4.78 | +2.21 | 10 | yes |
| PAD-IN | plain | 48 | 24.80 | -22.49 | 25 | yes |

## OUT to PAD

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 1.7603 | 1.8524 | -4.98 |
| extracted | cell_fall | 0.1 | 0.01 | 1.8387 | 1.7833 | +3.11 |
| extracted | rise_transition | 0.1 | 0.01 | 0.8395 | 0.7593 | +10.57 |
| extracted | fall_transition | 0.1 | 0.01 | 0.5414 | 0.4240 | +27.70 |
| extracted | cell_rise | 0.1 | 0.1 | 1.7921 | 1.8746 | -4.40 |
| extracted | cell_fall | 0.1 | 0.1 | 1.8562 | 1.7980 | +3.24 |
| extracted | rise_transition | 0.1 | 0.1 | 0.8490 | 0.7630 | +11.28 |
| extracted | fall_transition | 0.1 | 0.1 | 0.5501 | 0.4327 | +27.14 |
| extracted | cell_rise | 0.1 | 0.5 | 1.9199 | 1.9540 | -1.75 |
| extracted | cell_fall | 0.1 | 0.5 | 1.9267 | 1.8584 | +3.67 |
| extracted | rise_transition | 0.1 | 0.5 | 0.8826 | 0.7706 | +14.54 |
| extracted | fall_transition | 0.1 | 0.5 | 0.5874 | 0.4688 | +25.31 |
| extracted | cell_rise | 0.1 | 1 | 2.0360 | 2.0215 | +0.71 |
| extracted | cell_fall | 0.1 | 1 | 2.0024 | 1.9230 | +4.13 |
| extracted | rise_transition | 0.1 | 1 | 0.9099 | 0.7673 | +18.58 |
| extracted | fall_transition | 0.1 | 1 | 0.6341 | 0.5154 | +23.02 |
| extracted | cell_rise | 0.1 | 5 | 2.4850 | 2.4053 | +3.31 |
| extracted | cell_fall | 0.1 | 5 | 2.4698 | 2.3106 | +6.89 |
| extracted | rise_transition | 0.1 | 5 | 0.9713 | 0.9719 | -0.07 |
| extracted | fall_transition | 0.1 | 5 | 0.9735 | 0.8179 | +19.03 |
| extracted | cell_rise | 0.1 | 20 | 3.4619 | 3.4653 | -0.10 |
| extracted | cell_fall | 0.1 | 20 | 3.5650 | 3.2710 | +8.99 |
| extracted | rise_transition | 0.1 | 20 | 2.0677 | 2.1287 | -2.86 |
| extracted | fall_transition | 0.1 | 20 | 1.8862 | 1.5923 | +18.46 |
| extracted | cell_rise | 0.1 | 50 | 5.2449 | 5.3028 | -1.09 |
| extracted | cell_fall | 0.1 | 50 | 4.9016 | 4.3454 | +12.80 |
| extracted | rise_transition | 0.1 | 50 | 4.2859 | 4.2731 | +0.30 |
| extracted | fall_transition | 0.1 | 50 | 2.8209 | 2.3697 | +19.04 |
| plain | cell_rise | 0.1 | 0.01 | 0.9396 | 1.8524 | -49.28 |
| plain | cell_fall | 0.1 | 0.01 | 0.9806 | 1.7833 | -45.01 |
| plain | rise_transition | 0.1 | 0.01 | 0.4082 | 0.7593 | -46.24 |
| plain | fall_transition | 0.1 | 0.01 | 0.3262 | 0.4240 | -23.07 |
| plain | cell_rise | 0.1 | 0.1 | 0.9721 | 1.8746 | -48.14 |
| plain | cell_fall | 0.1 | 0.1 | 1.0162 | 1.7980 | -43.48 |
| plain | rise_transition | 0.1 | 0.1 | 0.4268 | 0.7630 | -44.06 |
| plain | fall_transition | 0.1 | 0.1 | 0.3437 | 0.4327 | -20.57 |
| plain | cell_rise | 0.1 | 0.5 | 1.1148 | 1.9540 | -42.95 |
| plain | cell_fall | 0.1 | 0.5 | 1.1474 | 1.8584 | -38.26 |
| plain | rise_transition | 0.1 | 0.5 | 0.4740 | 0.7706 | -38.49 |
| plain | fall_transition | 0.1 | 0.5 | 0.3953 | 0.4688 | -15.68 |
| plain | cell_rise | 0.1 | 1 | 1.2549 | 2.0215 | -37.92 |
| plain | cell_fall | 0.1 | 1 | 1.2458 | 1.9230 | -35.22 |
| plain | rise_transition | 0.1 | 1 | 0.5110 | 0.7673 | -33.40 |
| plain | fall_transition | 0.1 | 1 | 0.4370 | 0.5154 | -15.22 |
| plain | cell_rise | 0.1 | 5 | 1.6426 | 2.4053 | -31.71 |
| plain | cell_fall | 0.1 | 5 | 1.6858 | 2.3106 | -27.04 |
| plain | rise_transition | 0.1 | 5 | 0.6298 | 0.9719 | -35.20 |
| plain | fall_transition | 0.1 | 5 | 0.7168 | 0.8179 | -12.36 |
| plain | cell_rise | 0.1 | 20 | 2.5708 | 3.4653 | -25.81 |
| plain | cell_fall | 0.1 | 20 | 2.7303 | 3.2710 | -16.53 |
| plain | rise_transition | 0.1 | 20 | 1.7948 | 2.1287 | -15.68 |
| plain | fall_transition | 0.1 | 20 | 1.6563 | 1.5923 | +4.02 |
| plain | cell_rise | 0.1 | 50 | 4.1982 | 5.3028 | -20.83 |
| plain | cell_fall | 0.1 | 50 | 3.9648 | 4.3454 | -8.76 |
| plain | rise_transition | 0.1 | 50 | 3.7078 | 4.2731 | -13.23 |
| plain | fall_transition | 0.1 | 50 | 2.6364 | 2.3697 | +11.25 |

## OE_N to PAD, three_state_enable

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 1.7959 | 1.9091 | -5.93 |
| extracted | cell_fall | 0.1 | 0.01 | 2.0019 | 1.9342 | +3.50 |
| extracted | rise_transition | 0.1 | 0.01 | 0.8536 | 0.7784 | +9.66 |
| extracted | fall_transition | 0.1 | 0.01 | 0.5670 | 0.4450 | +27.43 |
| extracted | cell_rise | 0.1 | 0.1 | 1.8274 | 1.9323 | -5.43 |
| extracted | cell_fall | 0.1 | 0.1 | 2.0198 | 1.9494 | +3.61 |
| extracted | rise_transition | 0.1 | 0.1 | 0.8639 | 0.7827 | +10.37 |
| extracted | fall_transition | 0.1 | 0.1 | 0.5763 | 0.4522 | +27.45 |
| extracted | cell_rise | 0.1 | 0.5 | 1.9598 | 2.0135 | -2.67 |
| extracted | cell_fall | 0.1 | 0.5 | 2.0906 | 2.0092 | +4.05 |
| extracted | rise_transition | 0.1 | 0.5 | 0.9003 | 0.7928 | +13.56 |
| extracted | fall_transition | 0.1 | 0.5 | 0.6137 | 0.4889 | +25.52 |
| extracted | cell_rise | 0.1 | 1 | 2.0766 | 2.0817 | -0.25 |
| extracted | cell_fall | 0.1 | 1 | 2.1664 | 2.0733 | +4.49 |
| extracted | rise_transition | 0.1 | 1 | 0.9305 | 0.7908 | +17.67 |
| extracted | fall_transition | 0.1 | 1 | 0.6571 | 0.5335 | +23.17 |
| extracted | cell_rise | 0.1 | 5 | 2.5323 | 2.4665 | +2.67 |
| extracted | cell_fall | 0.1 | 5 | 2.6394 | 2.4599 | +7.30 |
| extracted | rise_transition | 0.1 | 5 | 0.9965 | 0.9938 | +0.28 |
| extracted | fall_transition | 0.1 | 5 | 0.9868 | 0.8304 | +18.83 |
| extracted | cell_rise | 0.1 | 20 | 3.4926 | 3.5224 | -0.85 |
| extracted | cell_fall | 0.1 | 20 | 3.7466 | 3.4212 | +9.51 |
| extracted | rise_transition | 0.1 | 20 | 2.0678 | 2.1326 | -3.04 |
| extracted | fall_transition | 0.1 | 20 | 1.8959 | 1.6035 | +18.24 |
| extracted | cell_rise | 0.1 | 50 | 5.3143 | 5.3587 | -0.83 |
| extracted | cell_fall | 0.1 | 50 | 5.0832 | 4.4992 | +12.98 |
| extracted | rise_transition | 0.1 | 50 | 4.3137 | 4.2793 | +0.81 |
| extracted | fall_transition | 0.1 | 50 | 2.8271 | 2.3756 | +19.01 |
| plain | cell_rise | 0.1 | 0.01 | 0.9506 | 1.9091 | -50.21 |
| plain | cell_fall | 0.1 | 0.01 | 1.0920 | 1.9342 | -43.54 |
| plain | rise_transition | 0.1 | 0.01 | 0.4129 | 0.7784 | -46.95 |
| plain | fall_transition | 0.1 | 0.01 | 0.3337 | 0.4450 | -25.01 |
| plain | cell_rise | 0.1 | 0.1 | 0.9837 | 1.9323 | -49.09 |
| plain | cell_fall | 0.1 | 0.1 | 1.1277 | 1.9494 | -42.15 |
| plain | rise_transition | 0.1 | 0.1 | 0.4332 | 0.7827 | -44.66 |
| plain | fall_transition | 0.1 | 0.1 | 0.3525 | 0.4522 | -22.03 |
| plain | cell_rise | 0.1 | 0.5 | 1.1222 | 2.0135 | -44.27 |
| plain | cell_fall | 0.1 | 0.5 | 1.2622 | 2.0092 | -37.18 |
| plain | rise_transition | 0.1 | 0.5 | 0.4864 | 0.7928 | -38.64 |
| plain | fall_transition | 0.1 | 0.5 | 0.4152 | 0.4889 | -15.07 |
| plain | cell_rise | 0.1 | 1 | 1.2703 | 2.0817 | -38.98 |
| plain | cell_fall | 0.1 | 1 | 1.3675 | 2.0733 | -34.04 |
| plain | rise_transition | 0.1 | 1 | 0.5261 | 0.7908 | -33.47 |
| plain | fall_transition | 0.1 | 1 | 0.4655 | 0.5335 | -12.75 |
| plain | cell_rise | 0.1 | 5 | 1.6597 | 2.4665 | -32.71 |
| plain | cell_fall | 0.1 | 5 | 1.8144 | 2.4599 | -26.24 |
| plain | rise_transition | 0.1 | 5 | 0.6415 | 0.9938 | -35.45 |
| plain | fall_transition | 0.1 | 5 | 0.7330 | 0.8304 | -11.73 |
| plain | cell_rise | 0.1 | 20 | 2.5831 | 3.5224 | -26.67 |
| plain | cell_fall | 0.1 | 20 | 2.8753 | 3.4212 | -15.96 |
| plain | rise_transition | 0.1 | 20 | 1.7952 | 2.1326 | -15.82 |
| plain | fall_transition | 0.1 | 20 | 1.6676 | 1.6035 | +4.00 |
| plain | cell_rise | 0.1 | 50 | 4.2109 | 5.3587 | -21.42 |
| plain | cell_fall | 0.1 | 50 | 4.1219 | 4.4992 | -8.39 |
| plain | rise_transition | 0.1 | 50 | 3.7138 | 4.2793 | -13.22 |
| plain | fall_transition | 0.1 | 50 | 2.6599 | 2.3756 | +11.97 |

## OE_N to PAD, three_state_disable

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 1.3491 | 1.4249 | -5.32 |
| extracted | cell_fall | 0.1 | 0.01 | 1.4029 | 1.3734 | +2.14 |
| extracted | cell_rise | 0.1 | 0.1 | 1.3491 | 1.4249 | -5.32 |
| extracted | cell_fall | 0.1 | 0.1 | 1.4029 | 1.3741 | +2.09 |
| extracted | cell_rise | 0.1 | 0.5 | 1.3491 | 1.4255 | -5.36 |
| extracted | cell_fall | 0.1 | 0.5 | 1.4029 | 1.3783 | +1.78 |
| extracted | cell_rise | 0.1 | 1 | 1.3491 | 1.4262 | -5.41 |
| extracted | cell_fall | 0.1 | 1 | 1.4029 | 1.3784 | +1.78 |
| extracted | cell_rise | 0.1 | 5 | 1.3491 | 1.4280 | -5.53 |
| extracted | cell_fall | 0.1 | 5 | 1.4029 | 1.3787 | +1.75 |
| extracted | cell_rise | 0.1 | 20 | 1.3491 | 1.4280 | -5.53 |
| extracted | cell_fall | 0.1 | 20 | 1.4029 | 1.3792 | +1.71 |
| extracted | cell_rise | 0.1 | 50 | 1.3491 | 1.4280 | -5.53 |
| extracted | cell_fall | 0.1 | 50 | 1.4029 | 1.3803 | +1.63 |
| plain | cell_rise | 0.1 | 0.01 | 0.8903 | 1.4249 | -37.52 |
| plain | cell_fall | 0.1 | 0.01 | 0.8056 | 1.3734 | -41.34 |
| plain | cell_rise | 0.1 | 0.1 | 0.8903 | 1.4249 | -37.52 |
| plain | cell_fall | 0.1 | 0.1 | 0.8056 | 1.3741 | -41.37 |
| plain | cell_rise | 0.1 | 0.5 | 0.8903 | 1.4255 | -37.55 |
| plain | cell_fall | 0.1 | 0.5 | 0.8056 | 1.3783 | -41.55 |
| plain | cell_rise | 0.1 | 1 | 0.8903 | 1.4262 | -37.58 |
| plain | cell_fall | 0.1 | 1 | 0.8056 | 1.3784 | -41.55 |
| plain | cell_rise | 0.1 | 5 | 0.8903 | 1.4280 | -37.66 |
| plain | cell_fall | 0.1 | 5 | 0.8056 | 1.3787 | -41.57 |
| plain | cell_rise | 0.1 | 20 | 0.8903 | 1.4280 | -37.66 |
| plain | cell_fall | 0.1 | 20 | 0.8056 | 1.3792 | -41.59 |
| plain | cell_rise | 0.1 | 50 | 0.8903 | 1.4280 | -37.66 |
| plain | cell_fall | 0.1 | 50 | 0.8056 | 1.3803 | -41.63 |

## PAD to IN

| Netlist class | Kind | Slew (ns) | Load on IN (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 0.6917 | 0.6567 | +5.33 |
| extracted | cell_fall | 0.1 | 0.01 | 0.8304 | 0.8105 | +2.46 |
| extracted | rise_transition | 0.1 | 0.01 | 0.0566 | 0.0521 | +8.77 |
| extracted | fall_transition | 0.1 | 0.01 | 0.0618 | 0.0592 | +4.53 |
| extracted | cell_rise | 0.1 | 0.05 | 0.7144 | 0.6785 | +5.29 |
| extracted | cell_fall | 0.1 | 0.05 | 0.8537 | 0.8365 | +2.06 |
| extracted | rise_transition | 0.1 | 0.05 | 0.0849 | 0.0791 | +7.25 |
| extracted | fall_transition | 0.1 | 0.05 | 0.0807 | 0.0819 | -1.57 |
| extracted | cell_rise | 0.1 | 0.1 | 0.7418 | 0.7046 | +5.29 |
| extracted | cell_fall | 0.1 | 0.1 | 0.8797 | 0.8636 | +1.87 |
| extracted | rise_transition | 0.1 | 0.1 | 0.1207 | 0.1145 | +5.47 |
| extracted | fall_transition | 0.1 | 0.1 | 0.1023 | 0.1064 | -3.89 |
| extracted | cell_rise | 0.1 | 0.5 | 0.9579 | 0.9073 | +5.57 |
| extracted | cell_fall | 0.1 | 0.5 | 1.0361 | 1.0297 | +0.61 |
| extracted | rise_transition | 0.1 | 0.5 | 0.4146 | 0.4045 | +2.49 |
| extracted | fall_transition | 0.1 | 0.5 | 0.2558 | 0.2770 | -7.65 |
| extracted | cell_rise | 0.1 | 1 | 1.2264 | 1.1595 | +5.77 |
| extracted | cell_fall | 0.1 | 1 | 1.2033 | 1.2095 | -0.51 |
| extracted | rise_transition | 0.1 | 1 | 0.7827 | 0.7691 | +1.77 |
| extracted | fall_transition | 0.1 | 1 | 0.4489 | 0.4927 | -8.88 |
| extracted | cell_rise | 0.1 | 1.4 | 1.4407 | 1.3613 | +5.83 |
| extracted | cell_fall | 0.1 | 1.4 | 1.3328 | 1.3481 | -1.14 |
| extracted | rise_transition | 0.1 | 1.4 | 1.0750 | 1.0626 | +1.17 |
| extracted | fall_transition | 0.1 | 1.4 | 0.6044 | 0.6702 | -9.81 |
| extracted | cell_rise | 25 | 0.01 | 1.8607 | 1.6548 | +12.44 |
| extracted | cell_fall | 25 | 0.01 | 7.9890 | 8.1954 | -2.52 |
| extracted | rise_transition | 25 | 0.01 | 0.0566 | 0.0514 | +10.19 |
| extracted | fall_transition | 25 | 0.01 | 0.0617 | 0.0600 | +2.94 |
| extracted | cell_rise | 25 | 0.05 | 1.8833 | 1.6718 | +12.65 |
| extracted | cell_fall | 25 | 0.05 | 8.0117 | 8.2126 | -2.45 |
| extracted | rise_transition | 25 | 0.05 | 0.0848 | 0.0791 | +7.17 |
| extracted | fall_transition | 25 | 0.05 | 0.0812 | 0.0819 | -0.83 |
| extracted | cell_rise | 25 | 0.1 | 1.9108 | 1.7005 | +12.37 |
| extracted | cell_fall | 25 | 0.1 | 8.0384 | 8.2395 | -2.44 |
| extracted | rise_transition | 25 | 0.1 | 0.1208 | 0.1150 | +5.02 |
| extracted | fall_transition | 25 | 0.1 | 0.1031 | 0.1069 | -3.59 |
| extracted | cell_rise | 25 | 0.5 | 2.1268 | 1.9058 | +11.60 |
| extracted | cell_fall | 25 | 0.5 | 8.1954 | 8.4138 | -2.60 |
| extracted | rise_transition | 25 | 0.5 | 0.4151 | 0.4055 | +2.37 |
| extracted | fall_transition | 25 | 0.5 | 0.2560 | 0.2812 | -8.98 |
| extracted | cell_rise | 25 | 1 | 2.3954 | 2.1579 | +11.01 |
| extracted | cell_fall | 25 | 1 | 8.3627 | 8.5928 | -2.68 |
| extracted | rise_transition | 25 | 1 | 0.7887 | 0.7703 | +2.38 |
| extracted | fall_transition | 25 | 1 | 0.4471 | 0.4993 | -10.46 |
| extracted | cell_rise | 25 | 1.4 | 2.6095 | 2.3603 | +10.56 |
| extracted | cell_fall | 25 | 1.4 | 8.4881 | 8.7272 | -2.74 |
| extracted | rise_transition | 25 | 1.4 | 1.0839 | 1.0637 | +1.90 |
| extracted | fall_transition | 25 | 1.4 | 0.6046 | 0.6808 | -11.19 |
| plain | cell_rise | 0.1 | 0.01 | 0.4367 | 0.6567 | -33.51 |
| plain | cell_fall | 0.1 | 0.01 | 0.5174 | 0.8105 | -36.16 |
| plain | rise_transition | 0.1 | 0.01 | 0.0144 | 0.0521 | -72.30 |
| plain | fall_transition | 0.1 | 0.01 | 0.0212 | 0.0592 | -64.11 |
| plain | cell_rise | 0.1 | 0.05 | 0.4585 | 0.6785 | -32.43 |
| plain | cell_fall | 0.1 | 0.05 | 0.5482 | 0.8365 | -34.46 |
| plain | rise_transition | 0.1 | 0.05 | 0.0379 | 0.0791 | -52.07 |
| plain | fall_transition | 0.1 | 0.05 | 0.0452 | 0.0819 | -44.80 |
| plain | cell_rise | 0.1 | 0.1 | 0.4819 | 0.7046 | -31.60 |
| plain | cell_fall | 0.1 | 0.1 | 0.5757 | 0.8636 | -33.33 |
| plain | rise_transition | 0.1 | 0.1 | 0.0677 | 0.1145 | -40.88 |
| plain | fall_transition | 0.1 | 0.1 | 0.0675 | 0.1064 | -36.53 |
| plain | cell_rise | 0.1 | 0.5 | 0.6597 | 0.9073 | -27.30 |
| plain | cell_fall | 0.1 | 0.5 | 0.7300 | 1.0297 | -29.11 |
| plain | rise_transition | 0.1 | 0.5 | 0.3141 | 0.4045 | -22.34 |
| plain | fall_transition | 0.1 | 0.5 | 0.2282 | 0.2770 | -17.62 |
| plain | cell_rise | 0.1 | 1 | 0.8798 | 1.1595 | -24.12 |
| plain | cell_fall | 0.1 | 1 | 0.9005 | 1.2095 | -25.55 |
| plain | rise_transition | 0.1 | 1 | 0.6218 | 0.7691 | -19.15 |
| plain | fall_transition | 0.1 | 1 | 0.4360 | 0.4927 | -11.51 |
| plain | cell_rise | 0.1 | 1.4 | 1.0561 | 1.3613 | -22.42 |
| plain | cell_fall | 0.1 | 1.4 | 1.0357 | 1.3481 | -23.17 |
| plain | rise_transition | 0.1 | 1.4 | 0.8663 | 1.0626 | -18.48 |
| plain | fall_transition | 0.1 | 1.4 | 0.6037 | 0.6702 | -9.93 |
| plain | cell_rise | 25 | 0.01 | 2.0885 | 1.6548 | +26.21 |
| plain | cell_fall | 25 | 0.01 | 7.2000 | 8.1954 | -12.15 |
| plain | rise_transition | 25 | 0.01 | 0.0144 | 0.0514 | -71.92 |
| plain | fall_transition | 25 | 0.01 | 0.0212 | 0.0600 | -64.59 |
| plain | cell_rise | 25 | 0.05 | 2.1103 | 1.6718 | +26.23 |
| plain | cell_fall | 25 | 0.05 | 7.2309 | 8.2126 | -11.95 |
| plain | rise_transition | 25 | 0.05 | 0.0379 | 0.0791 | -52.07 |
| plain | fall_transition | 25 | 0.05 | 0.0455 | 0.0819 | -44.36 |
| plain | cell_rise | 25 | 0.1 | 2.1337 | 1.7005 | +25.47 |
| plain | cell_fall | 25 | 0.1 | 7.2586 | 8.2395 | -11.90 |
| plain | rise_transition | 25 | 0.1 | 0.0674 | 0.1150 | -41.35 |
| plain | fall_transition | 25 | 0.1 | 0.0677 | 0.1069 | -36.65 |
| plain | cell_rise | 25 | 0.5 | 2.3115 | 1.9058 | +21.28 |
| plain | cell_fall | 25 | 0.5 | 7.4129 | 8.4138 | -11.90 |
| plain | rise_transition | 25 | 0.5 | 0.3140 | 0.4055 | -22.57 |
| plain | fall_transition | 25 | 0.5 | 0.2284 | 0.2812 | -18.78 |
| plain | cell_rise | 25 | 1 | 2.5316 | 2.1579 | +17.32 |
| plain | cell_fall | 25 | 1 | 7.5834 | 8.5928 | -11.75 |
| plain | rise_transition | 25 | 1 | 0.6305 | 0.7703 | -18.16 |
| plain | fall_transition | 25 | 1 | 0.4346 | 0.4993 | -12.96 |
| plain | cell_rise | 25 | 1.4 | 2.7083 | 2.3603 | +14.74 |
| plain | cell_fall | 25 | 1.4 | 7.7174 | 8.7272 | -11.57 |
| plain | rise_transition | 25 | 1.4 | 0.8812 | 1.0637 | -17.15 |
| plain | fall_transition | 25 | 1.4 | 0.6046 | 0.6808 | -11.18 |

## Disable at other shares of the on current

The same disable run of each netlist, read where the current has fallen to each share of its on value (ns). The disable tables use 0.001 (the kit header's zstate_leak_threshold_pct). The kit's disable at the lightest load is 1.4249 ns (cell_rise) and 1.3734 ns (cell_fall).

| Netlist class | Share | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|
| extracted | 0.5 | 1.0146 | 0.8650 |
| extracted | 0.1 | 1.1278 | 0.9618 |
| extracted | 0.01 | 1.1963 | 1.0553 |
| extracted | 0.001 | 1.3491 | 1.4029 |
| plain | 0.5 | 0.7274 | 0.6143 |
| plain | 0.1 | 0.8068 | 0.6741 |
| plain | 0.01 | 0.8534 | 0.7243 |
| plain | 0.001 | 0.8903 | 0.8056 |
