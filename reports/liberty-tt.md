# Liberty at tt:25

Made by `knownpad liberty --pad sky130_fd_io__top_gpiov2 --corners tt:25` (full grid) on the extracted netlist, written to lib/knownpad__top_gpiov2_tt_25.lib. The load index below is the outside load; the file's index_2 adds the PAD capacitance of 1.96 pF. The disable has no load axis. PAD to IN is indexed by PAD slew and the load on IN.

Read at a 0.1 ns slew and the outside loads 0.01, 0.1, 0.5, 1, 5, 20, 50 pF, each plus the PAD capacitance of its own file, the tables are compared with the kit's (sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib). The median error of each arc type is bounded by 10 %. PAD to IN is read at PAD slews of 0.1 and 25 ns and loads on IN of 0.01, 0.05, 0.1, 0.5, 1, 1.4 pF.

| Arc | Median error | Within the bound |
|---|---|---|
| OUT to PAD | 7.33 % | yes |
| OE_N to PAD, three_state_enable | 7.16 % | yes |
| OE_N to PAD, three_state_disable | 4.54 % | yes |
| PAD to IN | 8.00 % | yes |

| Arc | Input slew (ns) | Load (pF) |
|---|---|---|
| OUT to PAD | 0.02, 0.4, 1.5 | 0.01, 1, 3, 5, 8.75, 12.5, 20, 35, 50 |
| OE_N to PAD, three_state_enable | 0.02, 0.4, 1.5 | 0.01, 1, 3, 5, 8.75, 12.5, 20, 35, 50 |
| OE_N to PAD, three_state_disable | 0.02, 0.4, 1.5 | none |
| PAD to IN | 0.02, 0.4, 1.5, 6, 25 | 0.01, 0.1, 0.5, 1.4 |

## OUT to PAD

The last round simulated 42 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Outside load (pF) |
|---|---|---|---|
| cell_rise | 1.03 % (39.7 ps) | 0.02 | 2 |
| cell_fall | 1.07 % (85.0 ps) | 0.95 | 35 |
| rise_transition | 1.56 % (23.8 ps) | 0.02 | 6.875 |
| fall_transition | 2.17 % (80.0 ps) | 0.4 | 27.5 |

## OE_N to PAD, three_state_enable

The last round simulated 42 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Outside load (pF) |
|---|---|---|---|
| cell_rise | 1.19 % (49.0 ps) | 0.4 | 2 |
| cell_fall | 0.91 % (75.9 ps) | 0.95 | 35 |
| rise_transition | 1.46 % (23.1 ps) | 0.02 | 6.875 |
| fall_transition | 2.20 % (81.8 ps) | 0.02 | 27.5 |

## OE_N to PAD, three_state_disable

The last round simulated 2 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Outside load (pF) |
|---|---|---|---|
| cell_rise | 0.62 % (16.1 ps) | 0.95 | none |
| cell_fall | 0.60 % (15.9 ps) | 0.95 | none |

## PAD to IN

The last round simulated 31 points between grid points, none of which the grid interpolates worse than half of 5 % or 2 ps. The worst of them per table:

| Table | Error | Slew (ns) | Load on IN (pF) |
|---|---|---|---|
| cell_rise | 1.62 % (34.5 ps) | 3.75 | 0.01 |
| cell_fall | 1.32 % (19.7 ps) | 0.21 | 0.01 |
| rise_transition | 0.73 % (3.0 ps) | 6 | 0.3 |
| fall_transition | 1.56 % (2.0 ps) | 25 | 0.055 |

The same run also simulated one point in each of the 12 cells of the grid, a third of the way along the slew interval and two thirds along the load interval, where no round had simulated. Each table must meet them within 5 % or 2 ps, whichever is larger. The worst of them per table, with its error as a share of that bound:

| Table | Table less ngspice (ps) | Share of the bound | Slew (ns) | Load on IN (pF) |
|---|---|---|---|---|
| cell_rise | -35.8 | 0.35 | 3 | 0.07 |
| cell_fall | -64.8 | 0.27 | 12.3333 | 0.366667 |
| rise_transition | -2.3 | 0.09 | 12.3333 | 0.366667 |
| fall_transition | -2.2 | 0.31 | 12.3333 | 0.07 |

## Pin capacitance

The average over the pin's swing, with the kit header's value for reference:

| Pin | Capacitance (pF) | Kit header (pF) |
|---|---|---|
| AMUXBUS_A | 0.1665 | 0.1485 |
| AMUXBUS_B | 0.1587 | 0.1417 |
| ANALOG_EN | 0.03855 | 0.03278 |
| ANALOG_POL | 0.02288 | 0.01768 |
| ANALOG_SEL | 0.02538 | 0.01676 |
| DM[0] | 0.009847 | 0.006331 |
| DM[1] | 0.006331 | 0.004674 |
| DM[2] | 0.007131 | 0.006439 |
| ENABLE_H | 0.01914 | 0.01819 |
| ENABLE_INP_H | 0.01184 | 0.0123 |
| ENABLE_VDDA_H | 0.04197 | 0.03301 |
| ENABLE_VDDIO | 0.06359 | 0.05197 |
| ENABLE_VSWITCH_H | 0.03402 | 0.02824 |
| HLD_H_N | 0.01033 | 0.005352 |
| HLD_OVR | 0.00781 | 0.00688 |
| IB_MODE_SEL | 0.005637 | 0.005341 |
| INP_DIS | 0.007157 | 0.006639 |
| OE_N | 0.02687 | 0.0249 |
| OUT | 0.04209 | 0.03679 |
| PAD | 1.96 | 1.117 |
| PAD_A_ESD_0_H | 1.962 | none |
| PAD_A_ESD_1_H | 1.962 | none |
| PAD_A_NOESD_H | 1.962 | none |
| SLOW | 0.01755 | 0.01412 |
| VTRIP_SEL | 0.007472 | 0.006725 |

The rows of AMUXBUS_A, AMUXBUS_B, PAD_A_ESD_0_H, PAD_A_ESD_1_H and PAD_A_NOESD_H were added by `knownpad liberty --pad sky130_fd_io__top_gpiov2 --corners tt:25 --add-bidirectional`.

PAD's value is the bias average of its junction law and its measured receiver term (knownpad cv, written beside the run's record). The law misses the receiver cut at unseen points by at most +0.764 fF (89.7 fF allowed), and the average differs from the charge over the swing by -0.0248 fF (98 fF allowed).
