# Kit comparison of the pad's arcs

This report was written by run `knownpad compare --corner ff:-40` on the models of `/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice`.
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

## Median error

| Arc | Netlist class | Rows | Median of absolute error (%) | Signed median (%) | Bound (%) | Within bound |
|---|---|---|---|---|---|---|
| OUT-PAD | extracted | 28 | 15.18 | +15.18 | 17.4 | yes |
| OUT-PAD | plain | 28 | 20.75 | -20.75 | 25 | yes |
| enable | extracted | 28 | 16.04 | +16.04 | 17.7 | yes |
| enable | plain | 28 | 20.28 | -20.28 | 25 | yes |
| disable | extracted | 14 | 9.01 | +9.01 | 18.2 | yes |
| disable | plain | 14 | 30.58 | -30.58 | 25 | no |
| PAD-IN | extracted | 48 | 18.04 | +14.60 | 18.8 | yes |
| PAD-IN | plain | 48 | 10.87 | -10.87 | 25 | yes |

## OUT to PAD

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 1.9400 | 1.8524 | +4.73 |
| extracted | cell_fall | 0.1 | 0.01 | 2.0302 | 1.7833 | +13.84 |
| extracted | rise_transition | 0.1 | 0.01 | 0.9401 | 0.7593 | +23.81 |
| extracted | fall_transition | 0.1 | 0.01 | 0.5639 | 0.4240 | +33.01 |
| extracted | cell_rise | 0.1 | 0.1 | 1.9719 | 1.8746 | +5.19 |
| extracted | cell_fall | 0.1 | 0.1 | 2.0466 | 1.7980 | +13.82 |
| extracted | rise_transition | 0.1 | 0.1 | 0.9521 | 0.7630 | +24.78 |
| extracted | fall_transition | 0.1 | 0.1 | 0.5716 | 0.4327 | +32.10 |
| extracted | cell_rise | 0.1 | 0.5 | 2.1126 | 1.9540 | +8.12 |
| extracted | cell_fall | 0.1 | 0.5 | 2.1185 | 1.8584 | +13.99 |
| extracted | rise_transition | 0.1 | 0.5 | 0.9961 | 0.7706 | +29.27 |
| extracted | fall_transition | 0.1 | 0.5 | 0.6036 | 0.4688 | +28.77 |
| extracted | cell_rise | 0.1 | 1 | 2.2491 | 2.0215 | +11.26 |
| extracted | cell_fall | 0.1 | 1 | 2.1915 | 1.9230 | +13.96 |
| extracted | rise_transition | 0.1 | 1 | 1.0341 | 0.7673 | +34.77 |
| extracted | fall_transition | 0.1 | 1 | 0.6445 | 0.5154 | +25.05 |
| extracted | cell_rise | 0.1 | 5 | 2.7680 | 2.4053 | +15.08 |
| extracted | cell_fall | 0.1 | 5 | 2.6547 | 2.3106 | +14.89 |
| extracted | rise_transition | 0.1 | 5 | 1.1218 | 0.9719 | +15.42 |
| extracted | fall_transition | 0.1 | 5 | 0.9783 | 0.8179 | +19.62 |
| extracted | cell_rise | 0.1 | 20 | 3.8330 | 3.4653 | +10.61 |
| extracted | cell_fall | 0.1 | 20 | 3.7707 | 3.2710 | +15.28 |
| extracted | rise_transition | 0.1 | 20 | 2.2896 | 2.1287 | +7.56 |
| extracted | fall_transition | 0.1 | 20 | 1.9447 | 1.5923 | +22.13 |
| extracted | cell_rise | 0.1 | 50 | 5.7928 | 5.3028 | +9.24 |
| extracted | cell_fall | 0.1 | 50 | 5.1087 | 4.3454 | +17.57 |
| extracted | rise_transition | 0.1 | 50 | 4.7851 | 4.2731 | +11.98 |
| extracted | fall_transition | 0.1 | 50 | 2.8859 | 2.3697 | +21.78 |
| plain | cell_rise | 0.1 | 0.01 | 1.0854 | 1.8524 | -41.41 |
| plain | cell_fall | 0.1 | 0.01 | 1.1269 | 1.7833 | -36.81 |
| plain | rise_transition | 0.1 | 0.01 | 0.4674 | 0.7593 | -38.44 |
| plain | fall_transition | 0.1 | 0.01 | 0.3657 | 0.4240 | -13.75 |
| plain | cell_rise | 0.1 | 0.1 | 1.1200 | 1.8746 | -40.25 |
| plain | cell_fall | 0.1 | 0.1 | 1.1637 | 1.7980 | -35.28 |
| plain | rise_transition | 0.1 | 0.1 | 0.4910 | 0.7630 | -35.65 |
| plain | fall_transition | 0.1 | 0.1 | 0.3827 | 0.4327 | -11.55 |
| plain | cell_rise | 0.1 | 0.5 | 1.2655 | 1.9540 | -35.24 |
| plain | cell_fall | 0.1 | 0.5 | 1.3024 | 1.8584 | -29.92 |
| plain | rise_transition | 0.1 | 0.5 | 0.5536 | 0.7706 | -28.16 |
| plain | fall_transition | 0.1 | 0.5 | 0.4370 | 0.4688 | -6.77 |
| plain | cell_rise | 0.1 | 1 | 1.4269 | 2.0215 | -29.41 |
| plain | cell_fall | 0.1 | 1 | 1.4045 | 1.9230 | -26.96 |
| plain | rise_transition | 0.1 | 1 | 0.5983 | 0.7673 | -22.02 |
| plain | fall_transition | 0.1 | 1 | 0.4778 | 0.5154 | -7.29 |
| plain | cell_rise | 0.1 | 5 | 1.8699 | 2.4053 | -22.26 |
| plain | cell_fall | 0.1 | 5 | 1.8606 | 2.3106 | -19.48 |
| plain | rise_transition | 0.1 | 5 | 0.7360 | 0.9719 | -24.27 |
| plain | fall_transition | 0.1 | 5 | 0.7545 | 0.8179 | -7.75 |
| plain | cell_rise | 0.1 | 20 | 2.8970 | 3.4653 | -16.40 |
| plain | cell_fall | 0.1 | 20 | 2.9541 | 3.2710 | -9.69 |
| plain | rise_transition | 0.1 | 20 | 2.0426 | 2.1287 | -4.04 |
| plain | fall_transition | 0.1 | 20 | 1.7727 | 1.5923 | +11.33 |
| plain | cell_rise | 0.1 | 50 | 4.7281 | 5.3028 | -10.84 |
| plain | cell_fall | 0.1 | 50 | 4.2444 | 4.3454 | -2.32 |
| plain | rise_transition | 0.1 | 50 | 4.2410 | 4.2731 | -0.75 |
| plain | fall_transition | 0.1 | 50 | 2.7722 | 2.3697 | +16.99 |

## OE_N to PAD, three_state_enable

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 1.9698 | 1.9091 | +3.18 |
| extracted | cell_fall | 0.1 | 0.01 | 2.2187 | 1.9342 | +14.71 |
| extracted | rise_transition | 0.1 | 0.01 | 0.9535 | 0.7784 | +22.48 |
| extracted | fall_transition | 0.1 | 0.01 | 0.6098 | 0.4450 | +37.04 |
| extracted | cell_rise | 0.1 | 0.1 | 2.0008 | 1.9323 | +3.54 |
| extracted | cell_fall | 0.1 | 0.1 | 2.2358 | 1.9494 | +14.69 |
| extracted | rise_transition | 0.1 | 0.1 | 0.9663 | 0.7827 | +23.45 |
| extracted | fall_transition | 0.1 | 0.1 | 0.6184 | 0.4522 | +36.76 |
| extracted | cell_rise | 0.1 | 0.5 | 2.1427 | 2.0135 | +6.42 |
| extracted | cell_fall | 0.1 | 0.5 | 2.3100 | 2.0092 | +14.97 |
| extracted | rise_transition | 0.1 | 0.5 | 1.0135 | 0.7928 | +27.84 |
| extracted | fall_transition | 0.1 | 0.5 | 0.6527 | 0.4889 | +33.49 |
| extracted | cell_rise | 0.1 | 1 | 2.2814 | 2.0817 | +9.59 |
| extracted | cell_fall | 0.1 | 1 | 2.3851 | 2.0733 | +15.04 |
| extracted | rise_transition | 0.1 | 1 | 1.0546 | 0.7908 | +33.36 |
| extracted | fall_transition | 0.1 | 1 | 0.6894 | 0.5335 | +29.21 |
| extracted | cell_rise | 0.1 | 5 | 2.8109 | 2.4665 | +13.96 |
| extracted | cell_fall | 0.1 | 5 | 2.8550 | 2.4599 | +16.07 |
| extracted | rise_transition | 0.1 | 5 | 1.1529 | 0.9938 | +16.01 |
| extracted | fall_transition | 0.1 | 5 | 1.0012 | 0.8304 | +20.57 |
| extracted | cell_rise | 0.1 | 20 | 3.8544 | 3.5224 | +9.43 |
| extracted | cell_fall | 0.1 | 20 | 3.9733 | 3.4212 | +16.14 |
| extracted | rise_transition | 0.1 | 20 | 2.2915 | 2.1326 | +7.45 |
| extracted | fall_transition | 0.1 | 20 | 1.9619 | 1.6035 | +22.35 |
| extracted | cell_rise | 0.1 | 50 | 5.8253 | 5.3587 | +8.71 |
| extracted | cell_fall | 0.1 | 50 | 5.3523 | 4.4992 | +18.96 |
| extracted | rise_transition | 0.1 | 50 | 4.7977 | 4.2793 | +12.12 |
| extracted | fall_transition | 0.1 | 50 | 2.9019 | 2.3756 | +22.16 |
| plain | cell_rise | 0.1 | 0.01 | 1.0904 | 1.9091 | -42.88 |
| plain | cell_fall | 0.1 | 0.01 | 1.2515 | 1.9342 | -35.30 |
| plain | rise_transition | 0.1 | 0.01 | 0.4714 | 0.7784 | -39.44 |
| plain | fall_transition | 0.1 | 0.01 | 0.3824 | 0.4450 | -14.06 |
| plain | cell_rise | 0.1 | 0.1 | 1.1235 | 1.9323 | -41.86 |
| plain | cell_fall | 0.1 | 0.1 | 1.2865 | 1.9494 | -34.01 |
| plain | rise_transition | 0.1 | 0.1 | 0.4968 | 0.7827 | -36.54 |
| plain | fall_transition | 0.1 | 0.1 | 0.4019 | 0.4522 | -11.11 |
| plain | cell_rise | 0.1 | 0.5 | 1.2640 | 2.0135 | -37.22 |
| plain | cell_fall | 0.1 | 0.5 | 1.4335 | 2.0092 | -28.65 |
| plain | rise_transition | 0.1 | 0.5 | 0.5649 | 0.7928 | -28.74 |
| plain | fall_transition | 0.1 | 0.5 | 0.4664 | 0.4889 | -4.61 |
| plain | cell_rise | 0.1 | 1 | 1.4257 | 2.0817 | -31.51 |
| plain | cell_fall | 0.1 | 1 | 1.5464 | 2.0733 | -25.41 |
| plain | rise_transition | 0.1 | 1 | 0.6131 | 0.7908 | -22.47 |
| plain | fall_transition | 0.1 | 1 | 0.5206 | 0.5335 | -2.42 |
| plain | cell_rise | 0.1 | 5 | 1.8779 | 2.4665 | -23.86 |
| plain | cell_fall | 0.1 | 5 | 2.0148 | 2.4599 | -18.09 |
| plain | rise_transition | 0.1 | 5 | 0.7508 | 0.9938 | -24.44 |
| plain | fall_transition | 0.1 | 5 | 0.7777 | 0.8304 | -6.35 |
| plain | cell_rise | 0.1 | 20 | 2.8999 | 3.5224 | -17.67 |
| plain | cell_fall | 0.1 | 20 | 3.1331 | 3.4212 | -8.42 |
| plain | rise_transition | 0.1 | 20 | 2.0422 | 2.1326 | -4.24 |
| plain | fall_transition | 0.1 | 20 | 1.7861 | 1.6035 | +11.39 |
| plain | cell_rise | 0.1 | 50 | 4.7318 | 5.3587 | -11.70 |
| plain | cell_fall | 0.1 | 50 | 4.4333 | 4.4992 | -1.46 |
| plain | rise_transition | 0.1 | 50 | 4.2438 | 4.2793 | -0.83 |
| plain | fall_transition | 0.1 | 50 | 2.7972 | 2.3756 | +17.75 |

## OE_N to PAD, three_state_disable

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 1.4850 | 1.4249 | +4.22 |
| extracted | cell_fall | 0.1 | 0.01 | 1.5709 | 1.3734 | +14.38 |
| extracted | cell_rise | 0.1 | 0.1 | 1.4850 | 1.4249 | +4.22 |
| extracted | cell_fall | 0.1 | 0.1 | 1.5709 | 1.3741 | +14.32 |
| extracted | cell_rise | 0.1 | 0.5 | 1.4850 | 1.4255 | +4.18 |
| extracted | cell_fall | 0.1 | 0.5 | 1.5709 | 1.3783 | +13.97 |
| extracted | cell_rise | 0.1 | 1 | 1.4850 | 1.4262 | +4.13 |
| extracted | cell_fall | 0.1 | 1 | 1.5709 | 1.3784 | +13.97 |
| extracted | cell_rise | 0.1 | 5 | 1.4850 | 1.4280 | +3.99 |
| extracted | cell_fall | 0.1 | 5 | 1.5709 | 1.3787 | +13.94 |
| extracted | cell_rise | 0.1 | 20 | 1.4850 | 1.4280 | +3.99 |
| extracted | cell_fall | 0.1 | 20 | 1.5709 | 1.3792 | +13.90 |
| extracted | cell_rise | 0.1 | 50 | 1.4850 | 1.4280 | +3.99 |
| extracted | cell_fall | 0.1 | 50 | 1.5709 | 1.3803 | +13.81 |
| plain | cell_rise | 0.1 | 0.01 | 1.0093 | 1.4249 | -29.17 |
| plain | cell_fall | 0.1 | 0.01 | 0.9362 | 1.3734 | -31.83 |
| plain | cell_rise | 0.1 | 0.1 | 1.0093 | 1.4249 | -29.17 |
| plain | cell_fall | 0.1 | 0.1 | 0.9362 | 1.3741 | -31.87 |
| plain | cell_rise | 0.1 | 0.5 | 1.0093 | 1.4255 | -29.20 |
| plain | cell_fall | 0.1 | 0.5 | 0.9362 | 1.3783 | -32.07 |
| plain | cell_rise | 0.1 | 1 | 1.0093 | 1.4262 | -29.23 |
| plain | cell_fall | 0.1 | 1 | 0.9362 | 1.3784 | -32.08 |
| plain | cell_rise | 0.1 | 5 | 1.0093 | 1.4280 | -29.32 |
| plain | cell_fall | 0.1 | 5 | 0.9362 | 1.3787 | -32.09 |
| plain | cell_rise | 0.1 | 20 | 1.0093 | 1.4280 | -29.32 |
| plain | cell_fall | 0.1 | 20 | 0.9362 | 1.3792 | -32.12 |
| plain | cell_rise | 0.1 | 50 | 1.0093 | 1.4280 | -29.32 |
| plain | cell_fall | 0.1 | 50 | 0.9362 | 1.3803 | -32.17 |

## PAD to IN

| Netlist class | Kind | Slew (ns) | Load on IN (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 0.7877 | 0.6567 | +19.94 |
| extracted | cell_fall | 0.1 | 0.01 | 0.9584 | 0.8105 | +18.24 |
| extracted | rise_transition | 0.1 | 0.01 | 0.0696 | 0.0521 | +33.77 |
| extracted | fall_transition | 0.1 | 0.01 | 0.0714 | 0.0592 | +20.63 |
| extracted | cell_rise | 0.1 | 0.05 | 0.8154 | 0.6785 | +20.17 |
| extracted | cell_fall | 0.1 | 0.05 | 0.9857 | 0.8365 | +17.84 |
| extracted | rise_transition | 0.1 | 0.05 | 0.1044 | 0.0791 | +31.92 |
| extracted | fall_transition | 0.1 | 0.05 | 0.0926 | 0.0819 | +12.99 |
| extracted | cell_rise | 0.1 | 0.1 | 0.8492 | 0.7046 | +20.53 |
| extracted | cell_fall | 0.1 | 0.1 | 1.0145 | 0.8636 | +17.48 |
| extracted | rise_transition | 0.1 | 0.1 | 0.1482 | 0.1145 | +29.46 |
| extracted | fall_transition | 0.1 | 0.1 | 0.1163 | 0.1064 | +9.32 |
| extracted | cell_rise | 0.1 | 0.5 | 1.1141 | 0.9073 | +22.78 |
| extracted | cell_fall | 0.1 | 0.5 | 1.1876 | 1.0297 | +15.33 |
| extracted | rise_transition | 0.1 | 0.5 | 0.5087 | 0.4045 | +25.78 |
| extracted | fall_transition | 0.1 | 0.5 | 0.2808 | 0.2770 | +1.38 |
| extracted | cell_rise | 0.1 | 1 | 1.4427 | 1.1595 | +24.42 |
| extracted | cell_fall | 0.1 | 1 | 1.3661 | 1.2095 | +12.95 |
| extracted | rise_transition | 0.1 | 1 | 0.9550 | 0.7691 | +24.18 |
| extracted | fall_transition | 0.1 | 1 | 0.4824 | 0.4927 | -2.09 |
| extracted | cell_rise | 0.1 | 1.4 | 1.7049 | 1.3613 | +25.23 |
| extracted | cell_fall | 0.1 | 1.4 | 1.5024 | 1.3481 | +11.44 |
| extracted | rise_transition | 0.1 | 1.4 | 1.3136 | 1.0626 | +23.62 |
| extracted | fall_transition | 0.1 | 1.4 | 0.6448 | 0.6702 | -3.79 |
| extracted | cell_rise | 25 | 0.01 | 1.2951 | 1.6548 | -21.74 |
| extracted | cell_fall | 25 | 0.01 | 8.6242 | 8.1954 | +5.23 |
| extracted | rise_transition | 25 | 0.01 | 0.0696 | 0.0514 | +35.57 |
| extracted | fall_transition | 25 | 0.01 | 0.0715 | 0.0600 | +19.27 |
| extracted | cell_rise | 25 | 0.05 | 1.3229 | 1.6718 | -20.87 |
| extracted | cell_fall | 25 | 0.05 | 8.6503 | 8.2126 | +5.33 |
| extracted | rise_transition | 25 | 0.05 | 0.1043 | 0.0791 | +31.79 |
| extracted | fall_transition | 25 | 0.05 | 0.0932 | 0.0819 | +13.86 |
| extracted | cell_rise | 25 | 0.1 | 1.3567 | 1.7005 | -20.22 |
| extracted | cell_fall | 25 | 0.1 | 8.6796 | 8.2395 | +5.34 |
| extracted | rise_transition | 25 | 0.1 | 0.1484 | 0.1150 | +29.10 |
| extracted | fall_transition | 25 | 0.1 | 0.1172 | 0.1069 | +9.59 |
| extracted | cell_rise | 25 | 0.5 | 1.6215 | 1.9058 | -14.92 |
| extracted | cell_fall | 25 | 0.5 | 8.8543 | 8.4138 | +5.24 |
| extracted | rise_transition | 25 | 0.5 | 0.5087 | 0.4055 | +25.47 |
| extracted | fall_transition | 25 | 0.5 | 0.2816 | 0.2812 | +0.14 |
| extracted | cell_rise | 25 | 1 | 1.9503 | 2.1579 | -9.62 |
| extracted | cell_fall | 25 | 1 | 9.0313 | 8.5928 | +5.10 |
| extracted | rise_transition | 25 | 1 | 0.9586 | 0.7703 | +24.44 |
| extracted | fall_transition | 25 | 1 | 0.4815 | 0.4993 | -3.56 |
| extracted | cell_rise | 25 | 1.4 | 2.2135 | 2.3603 | -6.22 |
| extracted | cell_fall | 25 | 1.4 | 9.1680 | 8.7272 | +5.05 |
| extracted | rise_transition | 25 | 1.4 | 1.3179 | 1.0637 | +23.89 |
| extracted | fall_transition | 25 | 1.4 | 0.6463 | 0.6808 | -5.06 |
| plain | cell_rise | 0.1 | 0.01 | 0.5023 | 0.6567 | -23.51 |
| plain | cell_fall | 0.1 | 0.01 | 0.6028 | 0.8105 | -25.62 |
| plain | rise_transition | 0.1 | 0.01 | 0.0179 | 0.0521 | -65.69 |
| plain | fall_transition | 0.1 | 0.01 | 0.0254 | 0.0592 | -57.15 |
| plain | cell_rise | 0.1 | 0.05 | 0.5293 | 0.6785 | -21.99 |
| plain | cell_fall | 0.1 | 0.05 | 0.6387 | 0.8365 | -23.64 |
| plain | rise_transition | 0.1 | 0.05 | 0.0473 | 0.0791 | -40.29 |
| plain | fall_transition | 0.1 | 0.05 | 0.0524 | 0.0819 | -36.05 |
| plain | cell_rise | 0.1 | 0.1 | 0.5581 | 0.7046 | -20.79 |
| plain | cell_fall | 0.1 | 0.1 | 0.6705 | 0.8636 | -22.35 |
| plain | rise_transition | 0.1 | 0.1 | 0.0833 | 0.1145 | -27.21 |
| plain | fall_transition | 0.1 | 0.1 | 0.0779 | 0.1064 | -26.84 |
| plain | cell_rise | 0.1 | 0.5 | 0.7746 | 0.9073 | -14.63 |
| plain | cell_fall | 0.1 | 0.5 | 0.8393 | 1.0297 | -18.49 |
| plain | rise_transition | 0.1 | 0.5 | 0.3849 | 0.4045 | -4.84 |
| plain | fall_transition | 0.1 | 0.5 | 0.2477 | 0.2770 | -10.55 |
| plain | cell_rise | 0.1 | 1 | 1.0434 | 1.1595 | -10.02 |
| plain | cell_fall | 0.1 | 1 | 1.0200 | 1.2095 | -15.67 |
| plain | rise_transition | 0.1 | 1 | 0.7564 | 0.7691 | -1.65 |
| plain | fall_transition | 0.1 | 1 | 0.4647 | 0.4927 | -5.69 |
| plain | cell_rise | 0.1 | 1.4 | 1.2577 | 1.3613 | -7.61 |
| plain | cell_fall | 0.1 | 1.4 | 1.1618 | 1.3481 | -13.82 |
| plain | rise_transition | 0.1 | 1.4 | 1.0570 | 1.0626 | -0.53 |
| plain | fall_transition | 0.1 | 1.4 | 0.6412 | 0.6702 | -4.33 |
| plain | cell_rise | 25 | 0.01 | 1.4696 | 1.6548 | -11.19 |
| plain | cell_fall | 25 | 0.01 | 7.7724 | 8.1954 | -5.16 |
| plain | rise_transition | 25 | 0.01 | 0.0179 | 0.0514 | -65.24 |
| plain | fall_transition | 25 | 0.01 | 0.0253 | 0.0600 | -57.76 |
| plain | cell_rise | 25 | 0.05 | 1.4977 | 1.6718 | -10.41 |
| plain | cell_fall | 25 | 0.05 | 7.8083 | 8.2126 | -4.92 |
| plain | rise_transition | 25 | 0.05 | 0.0471 | 0.0791 | -40.50 |
| plain | fall_transition | 25 | 0.05 | 0.0526 | 0.0819 | -35.76 |
| plain | cell_rise | 25 | 0.1 | 1.5253 | 1.7005 | -10.31 |
| plain | cell_fall | 25 | 0.1 | 7.8399 | 8.2395 | -4.85 |
| plain | rise_transition | 25 | 0.1 | 0.0833 | 0.1150 | -27.59 |
| plain | fall_transition | 25 | 0.1 | 0.0778 | 0.1069 | -27.21 |
| plain | cell_rise | 25 | 0.5 | 1.7431 | 1.9058 | -8.54 |
| plain | cell_fall | 25 | 0.5 | 8.0094 | 8.4138 | -4.81 |
| plain | rise_transition | 25 | 0.5 | 0.3835 | 0.4055 | -5.42 |
| plain | fall_transition | 25 | 0.5 | 0.2479 | 0.2812 | -11.87 |
| plain | cell_rise | 25 | 1 | 2.0113 | 2.1579 | -6.79 |
| plain | cell_fall | 25 | 1 | 8.1963 | 8.5928 | -4.61 |
| plain | rise_transition | 25 | 1 | 0.7610 | 0.7703 | -1.21 |
| plain | fall_transition | 25 | 1 | 0.4652 | 0.4993 | -6.83 |
| plain | cell_rise | 25 | 1.4 | 2.2256 | 2.3603 | -5.71 |
| plain | cell_fall | 25 | 1.4 | 8.3322 | 8.7272 | -4.53 |
| plain | rise_transition | 25 | 1.4 | 1.0664 | 1.0637 | +0.25 |
| plain | fall_transition | 25 | 1.4 | 0.6420 | 0.6808 | -5.69 |

## Disable at other shares of the on current

The same disable run of each netlist, read where the current has fallen to each share of its on value (ns). The disable tables use 0.001 (the kit header's zstate_leak_threshold_pct). The kit's disable at the lightest load is 1.4249 ns (cell_rise) and 1.3734 ns (cell_fall).

| Netlist class | Share | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|
| extracted | 0.5 | 1.1173 | 0.9632 |
| extracted | 0.1 | 1.2414 | 1.0744 |
| extracted | 0.01 | 1.3113 | 1.1874 |
| extracted | 0.001 | 1.4850 | 1.5709 |
| plain | 0.5 | 0.8136 | 0.6936 |
| plain | 0.1 | 0.9018 | 0.7648 |
| plain | 0.01 | 0.9509 | 0.8277 |
| plain | 0.001 | 1.0093 | 0.9362 |
