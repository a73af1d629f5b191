# Liberty at ff:-40

Made by `knownpad liberty --pad sky130_fd_io__top_gpiov2 --corners ff:-40` (full grid) on the extracted netlist, written to lib/knownpad__top_gpiov2_ff_n40.lib. The load index below is the outside load; the file's index_2 adds the PAD capacitance of 1.893 pF. The disable has no load axis. PAD to IN is indexed by PAD slew and the load on IN.

Read at a 0.1 ns slew and the outside loads 0.01, 0.1, 0.5, 1, 5, 20, 50 pF, each plus the PAD capacitance of its own file, the tables are compared with the kit's (sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib). PAD to IN is read at PAD slews of 0.1 and 25 ns and loads on IN of 0.01, 0.05, 0.1, 0.5, 1, 1.4 pF. The median error of each arc type is bounded by 10 %, or by 10 % plus the size of its measured model-set shift (at most 20 %) where the kit comparison on ngspice models meets 10 % at the corner and the shift has the sign of the offset (reports/kit-model-sets.md, made by `make model-sets`).

| Arc | Median error | Model-set shift | Bound | Within the bound |
|---|---|---|---|---|
| OUT to PAD | 15.14 % | +7.37 points | 17.37 % | yes |
| OE_N to PAD, three_state_enable | 16.08 % | +7.74 points | 17.74 % | yes |
| OE_N to PAD, three_state_disable | 8.39 % | +8.19 points | 18.19 % | yes |
| PAD to IN | 19.09 % | +8.76 points | 18.76 % | no |

PAD to IN is left out of lib/knownpad__top_gpiov2_ff_n40.lib, and the file with every arc is written to build/left_out/knownpad__top_gpiov2_ff_n40.lib.

| Arc | Input slew (ns) | Load (pF) |
|---|---|---|
| OUT to PAD | 0.02, 0.4, 1.5 | 0.01, 1, 5, 8.75, 12.5, 20, 50 |
| OE_N to PAD, three_state_enable | 0.02, 0.4, 1.5 | 0.01, 1, 5, 8.75, 12.5, 20, 50 |
| OE_N to PAD, three_state_disable | 0.02, 0.4, 1.5 | none |
| PAD to IN | 0.02, 0.4, 1.5, 6, 15.5, 25 | 0.01, 0.1, 0.5, 1.4 |

## OUT to PAD

The last round simulated 32 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Outside load (pF) |
|---|---|---|---|
| cell_rise | 2.38 % (60.5 ps) | 0.02 | 3 |
| cell_fall | 1.58 % (70.7 ps) | 0.02 | 35 |
| rise_transition | 2.08 % (75.2 ps) | 0.4 | 35 |
| fall_transition | 2.09 % (51.5 ps) | 0.02 | 35 |

## OE_N to PAD, three_state_enable

The last round simulated 32 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Outside load (pF) |
|---|---|---|---|
| cell_rise | 2.47 % (63.5 ps) | 0.02 | 3 |
| cell_fall | 1.82 % (85.8 ps) | 0.02 | 35 |
| rise_transition | 2.04 % (23.0 ps) | 0.4 | 3 |
| fall_transition | 2.03 % (50.4 ps) | 0.02 | 35 |

## OE_N to PAD, three_state_disable

The last round simulated 2 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Outside load (pF) |
|---|---|---|---|
| cell_rise | 1.04 % (16.7 ps) | 0.95 | none |
| cell_fall | 1.02 % (17.2 ps) | 0.95 | none |

## PAD to IN

The last round simulated 38 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Load on IN (pF) |
|---|---|---|---|
| cell_rise | 2.22 % (24.3 ps) | 3.75 | 0.01 |
| cell_fall | 1.46 % (14.5 ps) | 0.21 | 0.01 |
| rise_transition | 0.62 % (0.7 ps) | 15.5 | 0.055 |
| fall_transition | 1.88 % (1.8 ps) | 1.5 | 0.055 |

The same run also simulated one point in each of the 15 cells of the grid, a third of the way along the slew interval and two thirds along the load interval, where no round had simulated. Each table must meet them within 5 % or 2 ps, whichever is larger. The worst of them per table, with its error as a share of that bound:

| Table | Table less ngspice (ps) | Share of the bound | Slew (ns) | Load on IN (pF) |
|---|---|---|---|---|
| cell_rise | -24.7 | 0.45 | 3 | 0.07 |
| cell_fall | +13.7 | 0.27 | 0.146667 | 0.07 |
| rise_transition | -2.1 | 0.11 | 0.146667 | 0.366667 |
| fall_transition | -1.8 | 0.35 | 0.146667 | 0.07 |

PAD to IN is left out of lib/knownpad__top_gpiov2_ff_n40.lib, and the file with every arc is written to build/left_out/knownpad__top_gpiov2_ff_n40.lib.

## Pin capacitance

The average over the pin's swing, with the kit header's value for reference:

| Pin | Capacitance (pF) | Kit header (pF) |
|---|---|---|
| AMUXBUS_A | 0.1626 | 0.1404 |
| AMUXBUS_B | 0.1548 | 0.1334 |
| ANALOG_EN | 0.03876 | 0.03282 |
| ANALOG_POL | 0.02322 | 0.01762 |
| ANALOG_SEL | 0.02545 | 0.0167 |
| DM[0] | 0.01119 | 0.006466 |
| DM[1] | 0.008567 | 0.004802 |
| DM[2] | 0.008507 | 0.006574 |
| ENABLE_H | 0.01978 | 0.01926 |
| ENABLE_INP_H | 0.0124 | 0.013 |
| ENABLE_VDDA_H | 0.04265 | 0.0332 |
| ENABLE_VDDIO | 0.06385 | 0.05213 |
| ENABLE_VSWITCH_H | 0.03456 | 0.02843 |
| HLD_H_N | 0.00765 | 0.00554 |
| HLD_OVR | 0.009022 | 0.007016 |
| IB_MODE_SEL | 0.006527 | 0.005465 |
| INP_DIS | 0.008548 | 0.006769 |
| OE_N | 0.02995 | 0.025 |
| OUT | 0.04563 | 0.0369 |
| PAD | 1.893 | 1.048 |
| PAD_A_ESD_0_H | 1.89 | none |
| PAD_A_ESD_1_H | 1.89 | none |
| PAD_A_NOESD_H | 1.891 | none |
| SLOW | 0.01876 | 0.01424 |
| VTRIP_SEL | 0.008845 | 0.006861 |

The rows of AMUXBUS_A, AMUXBUS_B, PAD_A_ESD_0_H, PAD_A_ESD_1_H and PAD_A_NOESD_H were added by `knownpad liberty --pad sky130_fd_io__top_gpiov2 --corners ff:-40 --add-bidirectional`.

PAD's value is the bias average of its junction law and its measured receiver term (knownpad cv, written beside the run's record). The law misses the receiver cut at unseen points by at most +0.579 fF (85.8 fF allowed), and the average differs from the charge over the swing by -0.00471 fF (94.6 fF allowed).
