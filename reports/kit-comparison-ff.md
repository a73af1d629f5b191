# Kit comparison of the pad's arcs

This report was written by run `knownpad compare --corner ff:-40 --from-record build/runs/compare_ff_-40/record.json`.
Every measured delay and slew is compared with the kit table of the same arc type,
read at the measured input slew and at the outside load plus the pad capacitance
of the same header, because the kit indexes its tables by total net capacitance.
The error is (measured - kit) / kit in percent.

Kit values are read from `sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib` for the condition `!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW`.

## Median error

| Arc | Netlist class | Rows | Median of absolute error (%) | Bound (%) | Within bound |
|---|---|---|---|---|---|
| OUT-PAD | extracted | 28 | 15.18 | 10 | no |
| OUT-PAD | plain | 28 | 20.75 | 25 | yes |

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
| plain | cell_fall | 0.1 | 0.5 | 1.3025 | 1.8584 | -29.92 |
| plain | rise_transition | 0.1 | 0.5 | 0.5536 | 0.7706 | -28.16 |
| plain | fall_transition | 0.1 | 0.5 | 0.4370 | 0.4688 | -6.77 |
| plain | cell_rise | 0.1 | 1 | 1.4269 | 2.0215 | -29.41 |
| plain | cell_fall | 0.1 | 1 | 1.4045 | 1.9230 | -26.96 |
| plain | rise_transition | 0.1 | 1 | 0.5983 | 0.7673 | -22.02 |
| plain | fall_transition | 0.1 | 1 | 0.4778 | 0.5154 | -7.28 |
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
