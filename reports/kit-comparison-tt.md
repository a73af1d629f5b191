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
| extracted | 28 | 7.45 | 10 | yes |
| plain | 28 | 33.43 | 25 | no |

## Rows

| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |
|---|---|---|---|---|---|---|
| extracted | cell_rise | 0.1 | 0.01 | 3.2114 | 3.1277 | +2.68 |
| extracted | rise_transition | 0.1 | 0.01 | 1.2434 | 1.2040 | +3.27 |
| extracted | cell_fall | 0.1 | 0.01 | 3.6021 | 3.3604 | +7.19 |
| extracted | fall_transition | 0.1 | 0.01 | 0.9690 | 0.8430 | +14.94 |
| extracted | cell_rise | 0.1 | 1 | 3.6291 | 3.4460 | +5.31 |
| extracted | rise_transition | 0.1 | 1 | 1.3676 | 1.2694 | +7.74 |
| extracted | cell_fall | 0.1 | 1 | 3.8741 | 3.5692 | +8.54 |
| extracted | fall_transition | 0.1 | 1 | 1.0675 | 0.9198 | +16.06 |
| extracted | cell_rise | 0.1 | 50 | 7.5735 | 7.5201 | +0.71 |
| extracted | rise_transition | 0.1 | 50 | 5.3153 | 5.7485 | -7.54 |
| extracted | cell_fall | 0.1 | 50 | 8.4532 | 7.4260 | +13.83 |
| extracted | fall_transition | 0.1 | 50 | 4.6206 | 3.8270 | +20.73 |
| extracted | cell_rise | 0.1 | 0.1 | 3.2515 | 3.1743 | +2.43 |
| extracted | rise_transition | 0.1 | 0.1 | 1.2576 | 1.2144 | +3.56 |
| extracted | cell_fall | 0.1 | 0.1 | 3.6326 | 3.3837 | +7.35 |
| extracted | fall_transition | 0.1 | 0.1 | 0.9796 | 0.8527 | +14.88 |
| extracted | cell_rise | 0.1 | 5 | 4.3248 | 4.0127 | +7.78 |
| extracted | rise_transition | 0.1 | 5 | 1.5012 | 1.4754 | +1.74 |
| extracted | cell_fall | 0.1 | 5 | 4.5052 | 4.1467 | +8.64 |
| extracted | fall_transition | 0.1 | 5 | 1.4173 | 1.3521 | +4.82 |
| extracted | cell_rise | 0.1 | 0.5 | 3.4280 | 3.3310 | +2.91 |
| extracted | rise_transition | 0.1 | 0.5 | 1.3130 | 1.2507 | +4.98 |
| extracted | cell_fall | 0.1 | 0.5 | 3.7547 | 3.4764 | +8.00 |
| extracted | fall_transition | 0.1 | 0.5 | 1.0221 | 0.8814 | +15.96 |
| extracted | cell_rise | 0.1 | 20 | 5.5434 | 5.3334 | +3.94 |
| extracted | rise_transition | 0.1 | 20 | 2.4477 | 2.6103 | -6.23 |
| extracted | cell_fall | 0.1 | 20 | 6.1703 | 5.6442 | +9.32 |
| extracted | fall_transition | 0.1 | 20 | 3.1537 | 2.7282 | +15.60 |
| plain | cell_rise | 0.1 | 0.01 | 1.8148 | 3.1277 | -41.98 |
| plain | rise_transition | 0.1 | 0.01 | 0.5893 | 1.2040 | -51.05 |
| plain | cell_fall | 0.1 | 0.01 | 1.8722 | 3.3604 | -44.29 |
| plain | fall_transition | 0.1 | 0.01 | 0.5143 | 0.8430 | -39.00 |
| plain | cell_rise | 0.1 | 1 | 2.2582 | 3.4460 | -34.47 |
| plain | rise_transition | 0.1 | 1 | 0.7775 | 1.2694 | -38.75 |
| plain | cell_fall | 0.1 | 1 | 2.3195 | 3.5692 | -35.02 |
| plain | fall_transition | 0.1 | 1 | 0.7068 | 0.9198 | -23.16 |
| plain | cell_rise | 0.1 | 50 | 5.8634 | 7.5201 | -22.03 |
| plain | rise_transition | 0.1 | 50 | 4.8940 | 5.7485 | -14.86 |
| plain | cell_fall | 0.1 | 50 | 6.3425 | 7.4260 | -14.59 |
| plain | fall_transition | 0.1 | 50 | 3.5527 | 3.8270 | -7.17 |
| plain | cell_rise | 0.1 | 0.1 | 1.8570 | 3.1743 | -41.50 |
| plain | rise_transition | 0.1 | 0.1 | 0.6309 | 1.2144 | -48.05 |
| plain | cell_fall | 0.1 | 0.1 | 1.9168 | 3.3837 | -43.35 |
| plain | fall_transition | 0.1 | 0.1 | 0.5765 | 0.8527 | -32.40 |
| plain | cell_rise | 0.1 | 5 | 2.8614 | 4.0127 | -28.69 |
| plain | rise_transition | 0.1 | 5 | 0.9210 | 1.4754 | -37.58 |
| plain | cell_fall | 0.1 | 5 | 2.9287 | 4.1467 | -29.37 |
| plain | fall_transition | 0.1 | 5 | 1.0178 | 1.3521 | -24.73 |
| plain | cell_rise | 0.1 | 0.5 | 2.0385 | 3.3310 | -38.80 |
| plain | rise_transition | 0.1 | 0.5 | 0.7120 | 1.2507 | -43.08 |
| plain | cell_fall | 0.1 | 0.5 | 2.1173 | 3.4764 | -39.10 |
| plain | fall_transition | 0.1 | 0.5 | 0.6567 | 0.8814 | -25.49 |
| plain | cell_rise | 0.1 | 20 | 3.9419 | 5.3334 | -26.09 |
| plain | rise_transition | 0.1 | 20 | 2.1098 | 2.6103 | -19.17 |
| plain | cell_fall | 0.1 | 20 | 4.5124 | 5.6442 | -20.05 |
| plain | fall_transition | 0.1 | 20 | 2.6132 | 2.7282 | -4.22 |
