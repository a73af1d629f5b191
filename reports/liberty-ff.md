# Liberty at ff:-40

Made by `knownpad liberty --pad sky130_fd_io__top_gpiov2 --corners ff:-40` (full grid) on the extracted netlist, written to build/left_out/knownpad__top_gpiov2_ff_n40.lib. The load index below is the outside load; the file's index_2 adds the PAD capacitance of 1.893 pF.

Read at a 0.1 ns slew and the outside loads 0.01, 0.1, 0.5, 1, 5, 20, 50 pF, each plus the PAD capacitance of its own file, the tables are compared with the kit's (sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib). The median error of each arc type is bounded by 10 %.

| Arc | Median error | Within the bound |
|---|---|---|
| OUT to PAD | 15.14 % | no |

The corner is left out of the library, and this file was written to build/left_out/knownpad__top_gpiov2_ff_n40.lib alone.

| Arc | Input slew (ns) | Outside load (pF) |
|---|---|---|
| OUT to PAD | 0.02, 0.4, 1.5 | 0.01, 1, 5, 8.75, 12.5, 20, 50 |

## OUT to PAD

The last round simulated 32 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Outside load (pF) |
|---|---|---|---|
| cell_rise | 2.38 % (60.5 ps) | 0.02 | 3 |
| cell_fall | 1.58 % (70.7 ps) | 0.02 | 35 |
| rise_transition | 2.08 % (75.2 ps) | 0.4 | 35 |
| fall_transition | 2.09 % (51.5 ps) | 0.02 | 35 |

## Pin capacitance

The average over the pin's swing, with the kit header's value for reference:

| Pin | Capacitance (pF) | Kit header (pF) |
|---|---|---|
| ANALOG_EN | 0.03876 | 0.03282 |
| ANALOG_POL | 0.02322 | 0.01762 |
| ANALOG_SEL | 0.02545 | 0.0167 |
| DM[0] | 0.01119 | 0.006466 |
| DM[1] | 0.008567 | 0.004802 |
| DM[2] | 0.008507 | 0.006574 |
| ENABLE_H | 0.01979 | 0.01926 |
| ENABLE_INP_H | 0.01241 | 0.013 |
| ENABLE_VDDA_H | 0.04265 | 0.0332 |
| ENABLE_VDDIO | 0.06386 | 0.05213 |
| ENABLE_VSWITCH_H | 0.03456 | 0.02843 |
| HLD_H_N | 0.00765 | 0.00554 |
| HLD_OVR | 0.009022 | 0.007016 |
| IB_MODE_SEL | 0.006527 | 0.005465 |
| INP_DIS | 0.008548 | 0.006769 |
| OE_N | 0.02995 | 0.025 |
| OUT | 0.04563 | 0.0369 |
| PAD | 1.893 | 1.048 |
| SLOW | 0.01876 | 0.01424 |
| VTRIP_SEL | 0.008845 | 0.006861 |

PAD's value is the bias average of its junction law and its measured receiver term (knownpad cv, written beside the run's record). The law misses the receiver cut at unseen points by at most +0.596 fF (85.8 fF allowed), and the average differs from the charge over the swing by -0.00459 fF (94.6 fF allowed).
