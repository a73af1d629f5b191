# Liberty at ss:125

Made by `knownpad liberty --pad sky130_fd_io__top_gpiov2 --corners ss:125` (full grid) on the extracted netlist, written to lib/knownpad__top_gpiov2_ss_125.lib. The load index below is the outside load; the file's index_2 adds the PAD capacitance of 2.014 pF. The disable has no load axis. PAD to IN is indexed by PAD slew and the load on IN.

The tables are not compared with the kit's, because sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib is characterised at 100 C, not at the corner's 125 C.

| Arc | Input slew (ns) | Load (pF) |
|---|---|---|
| OUT to PAD | 0.02, 0.4, 1.5 | 0.01, 1, 3, 5, 8.75, 12.5, 20, 35, 50 |
| OE_N to PAD, three_state_enable | 0.02, 0.4, 1.5 | 0.01, 1, 3, 5, 12.5, 20, 35, 50 |
| OE_N to PAD, three_state_disable | 0.02, 0.4, 1.5 | none |
| PAD to IN | 0.02, 0.4, 1.5, 6, 25 | 0.01, 0.1, 0.5, 1.4 |

## OUT to PAD

The last round simulated 42 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Outside load (pF) |
|---|---|---|---|
| cell_rise | 1.39 % (76.4 ps) | 0.02 | 2 |
| cell_fall | 0.77 % (93.5 ps) | 1.5 | 42.5 |
| rise_transition | 1.27 % (27.6 ps) | 0.4 | 2 |
| fall_transition | 2.22 % (120.5 ps) | 0.02 | 27.5 |

## OE_N to PAD, three_state_enable

The last round simulated 37 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Outside load (pF) |
|---|---|---|---|
| cell_rise | 1.39 % (77.8 ps) | 0.02 | 2 |
| cell_fall | 0.78 % (99.3 ps) | 1.5 | 42.5 |
| rise_transition | 2.21 % (57.0 ps) | 1.5 | 8.75 |
| fall_transition | 2.22 % (121.1 ps) | 0.4 | 27.5 |

## OE_N to PAD, three_state_disable

The last round simulated 2 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Outside load (pF) |
|---|---|---|---|
| cell_rise | 0.66 % (24.3 ps) | 0.95 | none |
| cell_fall | 0.67 % (24.5 ps) | 0.95 | none |

## PAD to IN

The last round simulated 31 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Load on IN (pF) |
|---|---|---|---|
| cell_rise | 1.79 % (51.3 ps) | 3.75 | 0.01 |
| cell_fall | 1.26 % (72.5 ps) | 15.5 | 0.01 |
| rise_transition | 0.84 % (4.4 ps) | 25 | 0.3 |
| fall_transition | 1.76 % (3.5 ps) | 25 | 0.055 |

The same run also simulated one point in each of the 12 cells of the grid, a third of the way along the slew interval and two thirds along the load interval, where no round had simulated. Each table must meet them within 5 % or 2 ps, whichever is larger. The worst of them per table, with its error as a share of that bound:

| Table | Table less ngspice (ps) | Share of the bound | Slew (ns) | Load on IN (pF) |
|---|---|---|---|---|
| cell_rise | -51.2 | 0.37 | 3 | 0.07 |
| cell_fall | -52.3 | 0.32 | 3 | 0.366667 |
| rise_transition | +0.7 | 0.07 | 12.3333 | 0.07 |
| fall_transition | -3.1 | 0.29 | 12.3333 | 0.07 |

## Pin capacitance

The average over the pin's swing, with the kit header's value for reference:

| Pin | Capacitance (pF) | Kit header (pF) |
|---|---|---|
| AMUXBUS_A | 0.1687 | 0.1551 |
| AMUXBUS_B | 0.1609 | 0.1481 |
| ANALOG_EN | 0.03831 | 0.03262 |
| ANALOG_POL | 0.02279 | 0.01765 |
| ANALOG_SEL | 0.02515 | 0.01674 |
| DM[0] | 0.009805 | 0.006148 |
| DM[1] | 0.006314 | 0.004491 |
| DM[2] | 0.00709 | 0.006253 |
| ENABLE_H | 0.01889 | 0.01792 |
| ENABLE_INP_H | 0.01177 | 0.01211 |
| ENABLE_VDDA_H | 0.04181 | 0.03314 |
| ENABLE_VDDIO | 0.0645 | 0.05178 |
| ENABLE_VSWITCH_H | 0.03392 | 0.02828 |
| HLD_H_N | 0.007316 | 0.005371 |
| HLD_OVR | 0.007763 | 0.006696 |
| IB_MODE_SEL | 0.005581 | 0.005156 |
| INP_DIS | 0.007116 | 0.006457 |
| OE_N | 0.02752 | 0.02464 |
| OUT | 0.04262 | 0.03654 |
| PAD | 2.014 | 1.163 |
| PAD_A_ESD_0_H | 2.023 | none |
| PAD_A_ESD_1_H | 2.023 | none |
| PAD_A_NOESD_H | 2.023 | none |
| SLOW | 0.0175 | 0.01393 |
| VTRIP_SEL | 0.00743 | 0.006543 |

The rows of AMUXBUS_A, AMUXBUS_B, PAD_A_ESD_0_H, PAD_A_ESD_1_H and PAD_A_NOESD_H were added by `knownpad liberty --pad sky130_fd_io__top_gpiov2 --corners ss:125 --add-bidirectional`.

PAD's value is the bias average of its junction law and its measured receiver term (knownpad cv, written beside the run's record). The law misses the receiver cut at unseen points by at most +8.45 fF (92.6 fF allowed), and the average differs from the charge over the swing by -0.0796 fF (101 fF allowed).
