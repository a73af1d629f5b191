# Predriver-to-gate nets of the output driver

Each gate net of the strong output driver of sky130_fd_io__top_gpiov2 runs from a pin of the predriver in sky130_fd_io__gpiov2_octl_dat through sky130_fd_io__gpiov2_opath and the driver subcell to the gates of its fingers. The four nets come from one extraction with resistance of the whole pad, written to `tests/cases/gpio_ext.spice` by `knownpad gatenet` with every gate as a named sink loaded by its gate capacitance, and with the predriver's output resistance, rising and falling, stated for each net.

Made by `make gatenet-report (python -m knownpad.gatenet reports/gate-net.md)`.

## Extraction

The sign-off command's GDS of the pad is flattened in KLayout, the metal tie markers of li1 to met5 (datatypes 13 and 15 of layers 67 to 72) and every label are taken out, and one label is placed on each net at its pin of sky130_fd_io__gpio_odrvr_subv2. Magic extracts the flat cell, runs extresist on the four labelled nets and writes them with ext2spice. Each net is driven at its resistor node nearest the predriver's pin of sky130_fd_io__gpiov2_octl_dat. ext2spice writes every coupling capacitor of a net twice, once on the labelled node to the other net and once spread over the resistor nodes to the substrate, and the deck keeps the spread copy. Every capacitor to another net or to the substrate is grounded in the deck. The wiring capacitance that is left agrees with the sign-off command's extraction without resistance (tests/test_gate_net.py).

Routes that were tried and failed:

| Route | Result |
|---|---|
| the sign-off command's extraction with `parasitics = "rc"` | Magic stops on signal 11 in extresist while it reads the flat extraction: a metal resistor device (sky130_fd_pr__res_generic_m1 or _m2, made by the tie markers) names a terminal node that extresist does not find (ResNodeAddDevice in a debugger's backtrace) |
| Magic's flatten of sky130_fd_io__gpio_opathv2 from the kit's .mag views, extresist on one net | the same stop on the metal resistor devices |
| the same flatten with the tie markers taken out of its GDS | extresist runs for the pull-up nets but stops on signal 11 for the pull-down nets in ResExtractNet, with the hierarchical labels that flatten keeps. With `flatten -nolabels` and one added label it completes, but 124 cells of that hierarchy (contact and via arrays among them) hold no paint in their .mag views, only a pointer into the kit's GDS, so that flatten leaves them out |
| the whole pad's GDS with each label at the predriver pin | completes, but extresist puts all eight finger gates of pd_h2 on the labelled node itself, with no resistance between them and the predriver |
| the whole pad's GDS with each label at the driver cell's pin (used) | completes in about 25 s |

## Nets

| Net | Sinks | Fingers | Resistors | Total R | Wiring C | Gate C | Total C | Predriver rising | Predriver falling |
|---|---|---|---|---|---|---|---|---|---|
| pd_h3 | 38 | 38 | 425 | 10855 ohm | 192 fF | 353.7 fF | 545.7 fF | 1.66e+04 ohm | 1024 ohm |
| pd_h2 | 8 | 8 | 92 | 3263.4 ohm | 105.2 fF | 74.46 fF | 179.6 fF | 9272 ohm | 1844 ohm |
| pu_h_n3 | 26 | 26 | 142 | 10083 ohm | 117 fF | 202.5 fF | 319.5 fF | 1436 ohm | 7338 ohm |
| pu_h_n2 | 23 | 20 | 320 | 11755 ohm | 125.4 fF | 169.7 fF | 295.1 fF | 1575 ohm | 3919 ohm |

Total R is the sum of the net's resistors, with the two poly resistors of each pull-up net. Gate C is the sum of the sinks' gate capacitance, each device's charge over the swing from an AC sweep of its gate. The predriver resistance is its average voltage over its average current from the start of the net's edge to its 50 % crossing, in one transient of the whole pad with OUT edges of 0.1 ns and 5 pF on PAD.

## Reduction

Each net is reduced by `knownpad reduce` as the ladders are. The reduced model (pi model and a two-moment model of every sink) is judged against the full net in ngspice, both driven through the predriver's resistance by one ramp, on every sink, within 5 % or 2 ps, whichever is larger.

| Net | R_eff (AC fit) | R_eff (exact) | C_near | R_pi | C_far | pi against exact | pi against OpenSTA | worst sink rising | worst sink falling | worst sink through R_eff |
|---|---|---|---|---|---|---|---|---|---|---|
| pd_h3 | 123.82 ohm | 123.82 ohm | 13.41 fF | 130.1 ohm | 532.2 fF | -0.012 % (c_near) | +38 % (r_pi) | f35, 6325 ps, -9.3e-07 % (0.00) | f37, 433.9 ps, -0.00057 % (0.00) | f38, 91.57 ps, +0.2 % (0.04) |
| pd_h2 | 131.09 ohm | 131.09 ohm | 16.24 fF | 158.4 ohm | 163.4 fF | +0.00051 % (c_near) | +5.71 % (r_pi) | f02, 1175 ps, +1.4e-06 % (0.00) | f02, 249.8 ps, +0.00014 % (0.00) | f04, 35.8 ps, +0.1 % (0.02) |
| pu_h_n3 | 101.56 ohm | 101.56 ohm | 11 fF | 108.9 ohm | 308.5 fF | -0.0005 % (c_near) | +2.93e+03 % (r_pi) | f26, 339.8 ps, -0.00049 % (0.00) | f26, 1647 ps, -4.2e-06 % (0.00) | f25, 42.55 ps, +0.6 % (0.12) |
| pu_h_n2 | 83.077 ohm | 83.077 ohm | 35.66 fF | 107.5 ohm | 259.4 fF | +0.0047 % (c_near) | -48.1 % (c_near) | f01, 344.2 ps, +0.00028 % (0.00) | f01, 823.7 ps, +2.2e-05 % (0.00) | f20, 35.17 ps, +1 % (0.18) |

A sink column gives the worst sink, its delay in the full net, the reduced model's error and, in parentheses, the error's share of 5 % or 2 ps; above 1 is a miss. The histogram holds every sink of every net through each source, and the dashed line is the bound.

![sink errors](gate-net.png)

The Elmore delays of the sinks, from the net's driving point, are:

| Net | Shortest | Longest |
|---|---|---|
| pd_h3 | 65.92 ps | 73.83 ps |
| pd_h2 | 27.07 ps | 29.18 ps |
| pu_h_n3 | 30.49 ps | 36.04 ps |
| pu_h_n2 | 0.7036 ps | 31 ps |

Through the predriver's resistance every sink's delay is mostly the predriver's time constant, so that check holds for almost any model whose total capacitance is right. The same check through a source of the net's R_eff, within the same bound, is what tests the pi and sink models here.

## Effective resistance against the distributed gate

Rg = R_sheet x W/(N x L) (Implementation Technology, Sections 6.2.2.5 and 6.2.3.2) with the kit's poly sheet resistance of 48.2 ohm per square (sw_rp1) and fingers of W = 5 um and L = 0.6 um. In the layout, the 56 gates of 0.6 by 5 um in sky130_fd_io__gpiov2_pddrvr_strong are contacted at 2 ends and the 56 gates of 0.6 by 5 um in sky130_fd_io__gpio_pudrvr_strongv2 are contacted at 2 ends, so the distributed gate's figure is Rg/12 where both ends are contacted.

| Net | Fingers N | Rg | Rg/3 or Rg/12 | R_eff | R_eff over it | R_eff, gate branches shorted |
|---|---|---|---|---|---|---|
| pd_h3 | 38 | 10.57 ohm | 0.8808 ohm | 123.8 ohm | 141 | 121.2 ohm |
| pd_h2 | 8 | 50.21 ohm | 4.184 ohm | 131.1 ohm | 31.3 | 124.9 ohm |
| pu_h_n3 | 26 | 15.45 ohm | 1.287 ohm | 101.6 ohm | 78.9 | 97.75 ohm |
| pu_h_n2 | 20 | 20.08 ohm | 1.674 ohm | 83.08 ohm | 49.6 | 79.35 ohm |

The formula counts only the poly of the fingers and neglects the wiring between them and the predriver (Implementation Technology, Section 6.2.5.1). The last column splits R_eff: it is R_eff from the exact moments with every resistor that reaches a gate shorted, so it holds the metal, contacts and poly straps between the predriver and the fingers, and the rest of R_eff lies in the branches to the gates.

The wiring holds 95 % or more of R_eff, so R_eff stands far above Rg/12, which leaves the wiring out. The branches to the gates add 2.66 to 6.19 ohm, a few times Rg/12, because Magic's extresist reaches each gate through one branch to one point of it, where a finger contacted at both ends has R_sheet x W/(12 L) by itself in the distributed model.

## Misses

4 checks miss, and each stands in signoff/pending:

- reduce:gate_pd_h3:opensta: OpenSTA's r_pi is 179.601 against 130.138 from the AC fit, +38 %
- reduce:gate_pd_h2:opensta: OpenSTA's r_pi is 167.49 against 158.44 from the AC fit, +5.71 %
- reduce:gate_pu_h_n3:opensta: OpenSTA's r_pi is 3302.48 against 108.928 from the AC fit, +2.93e+03 %
- reduce:gate_pu_h_n2:opensta: OpenSTA's c_near is 1.85108e-14 against 3.56559e-14 from the AC fit, -48.1 %
