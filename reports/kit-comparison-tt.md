# Kit comparison of the OUT to PAD arc

This report was written by run `knownpad compare --corner tt:25`.
Every measured delay and slew is compared with the kit table of the same arc,
read at the measured input slew and at the outside load plus the pad capacitance
of the same header, because the kit indexes its tables by total net capacitance.
The error is (measured - kit) / kit in percent.

Kit values are read from `sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` for the condition `!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW`.

## Median error

| Netlist class | Rows | Median of absolute error (%) | Bound (%) | Within bound |
|---|---|---|---|---|
| extracted | 28 | 7.47 | 10 | yes |
| plain | 28 | 33.43 | 25 | no |

## Rows

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 3.2118 | 3.1277 | +2.69 |
| extracted | rise_transition | 0.1 | 0.01 | 1.2437 | 1.2040 | +3.30 |
| extracted | cell_fall | 0.1 | 0.01 | 3.6033 | 3.3604 | +7.23 |
| extracted | fall_transition | 0.1 | 0.01 | 0.9732 | 0.8430 | +15.44 |
| extracted | cell_rise | 0.1 | 0.1 | 3.2519 | 3.1743 | +2.45 |
| extracted | rise_transition | 0.1 | 0.1 | 1.2579 | 1.2144 | +3.58 |
| extracted | cell_fall | 0.1 | 0.1 | 3.6341 | 3.3837 | +7.40 |
| extracted | fall_transition | 0.1 | 0.1 | 0.9839 | 0.8527 | +15.38 |
| extracted | cell_rise | 0.1 | 0.5 | 3.4283 | 3.3310 | +2.92 |
| extracted | rise_transition | 0.1 | 0.5 | 1.3133 | 1.2507 | +5.00 |
| extracted | cell_fall | 0.1 | 0.5 | 3.7572 | 3.4764 | +8.08 |
| extracted | fall_transition | 0.1 | 0.5 | 1.0265 | 0.8814 | +16.46 |
| extracted | cell_rise | 0.1 | 1 | 3.6293 | 3.4460 | +5.32 |
| extracted | rise_transition | 0.1 | 1 | 1.3678 | 1.2694 | +7.75 |
| extracted | cell_fall | 0.1 | 1 | 3.8772 | 3.5692 | +8.63 |
| extracted | fall_transition | 0.1 | 1 | 1.0721 | 0.9198 | +16.56 |
| extracted | cell_rise | 0.1 | 5 | 4.3251 | 4.0127 | +7.78 |
| extracted | rise_transition | 0.1 | 5 | 1.5012 | 1.4754 | +1.75 |
| extracted | cell_fall | 0.1 | 5 | 4.5095 | 4.1467 | +8.75 |
| extracted | fall_transition | 0.1 | 5 | 1.4195 | 1.3521 | +4.99 |
| extracted | cell_rise | 0.1 | 20 | 5.5436 | 5.3334 | +3.94 |
| extracted | rise_transition | 0.1 | 20 | 2.4479 | 2.6103 | -6.22 |
| extracted | cell_fall | 0.1 | 20 | 6.1621 | 5.6442 | +9.18 |
| extracted | fall_transition | 0.1 | 20 | 3.1543 | 2.7282 | +15.61 |
| extracted | cell_rise | 0.1 | 50 | 7.5735 | 7.5201 | +0.71 |
| extracted | rise_transition | 0.1 | 50 | 5.3145 | 5.7485 | -7.55 |
| extracted | cell_fall | 0.1 | 50 | 8.4641 | 7.4260 | +13.98 |
| extracted | fall_transition | 0.1 | 50 | 4.6187 | 3.8270 | +20.69 |
| plain | cell_rise | 0.1 | 0.01 | 1.8148 | 3.1277 | -41.98 |
| plain | rise_transition | 0.1 | 0.01 | 0.5893 | 1.2040 | -51.05 |
| plain | cell_fall | 0.1 | 0.01 | 1.8722 | 3.3604 | -44.29 |
| plain | fall_transition | 0.1 | 0.01 | 0.5143 | 0.8430 | -39.00 |
| plain | cell_rise | 0.1 | 0.1 | 1.8570 | 3.1743 | -41.50 |
| plain | rise_transition | 0.1 | 0.1 | 0.6309 | 1.2144 | -48.05 |
| plain | cell_fall | 0.1 | 0.1 | 1.9168 | 3.3837 | -43.35 |
| plain | fall_transition | 0.1 | 0.1 | 0.5765 | 0.8527 | -32.40 |
| plain | cell_rise | 0.1 | 0.5 | 2.0385 | 3.3310 | -38.80 |
| plain | rise_transition | 0.1 | 0.5 | 0.7120 | 1.2507 | -43.08 |
| plain | cell_fall | 0.1 | 0.5 | 2.1173 | 3.4764 | -39.10 |
| plain | fall_transition | 0.1 | 0.5 | 0.6567 | 0.8814 | -25.49 |
| plain | cell_rise | 0.1 | 1 | 2.2582 | 3.4460 | -34.47 |
| plain | rise_transition | 0.1 | 1 | 0.7775 | 1.2694 | -38.75 |
| plain | cell_fall | 0.1 | 1 | 2.3195 | 3.5692 | -35.02 |
| plain | fall_transition | 0.1 | 1 | 0.7068 | 0.9198 | -23.16 |
| plain | cell_rise | 0.1 | 5 | 2.8614 | 4.0127 | -28.69 |
| plain | rise_transition | 0.1 | 5 | 0.9210 | 1.4754 | -37.58 |
| plain | cell_fall | 0.1 | 5 | 2.9287 | 4.1467 | -29.37 |
| plain | fall_transition | 0.1 | 5 | 1.0178 | 1.3521 | -24.73 |
| plain | cell_rise | 0.1 | 20 | 3.9419 | 5.3334 | -26.09 |
| plain | rise_transition | 0.1 | 20 | 2.1098 | 2.6103 | -19.17 |
| plain | cell_fall | 0.1 | 20 | 4.5124 | 5.6442 | -20.05 |
| plain | fall_transition | 0.1 | 20 | 2.6132 | 2.7282 | -4.22 |
| plain | cell_rise | 0.1 | 50 | 5.8634 | 7.5201 | -22.03 |
| plain | rise_transition | 0.1 | 50 | 4.8940 | 5.7485 | -14.86 |
| plain | cell_fall | 0.1 | 50 | 6.3425 | 7.4260 | -14.59 |
| plain | fall_transition | 0.1 | 50 | 3.5527 | 3.8270 | -7.17 |
