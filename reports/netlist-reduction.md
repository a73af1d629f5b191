# Reduced netlist at tt:25

Every deck includes the characterised copy sky130_fd_io__top_gpiov2.extracted.spice, which is reduced from the flat extraction sky130_fd_io__top_gpiov2.unreduced.spice. According to the copy's first lines, 213 of 224 metal ties, those under 0.05 ohm, are shorted, and parallel MOS instances are merged into one instance with m set to their count, which takes 1799 MOS instances to 947. Both copies are simulated at tt:25, and every figure must agree within 0.5 %. The difference is (reduced - unreduced) / unreduced.

The OUT to PAD point has an input slew of 0.1 ns and an outside load of 5 pF, and is simulated with a maximum time step of 10 ps. The capacitance of PAD is read with the driver off (OE_N = 1) and every other pin at rest, at each bias alone, from the lowest decade that the next decade confirms within 1 %.

| Figure | Unreduced | Reduced | Difference | Within bound |
|---|---|---|---|---|
| cell_rise | 4.32108 ns | 4.32137 ns | +0.007 % | yes |
| rise_transition | 1.50093 ns | 1.50101 ns | +0.005 % | yes |
| cell_fall | 4.50446 ns | 4.50872 ns | +0.095 % | yes |
| fall_transition | 1.41654 ns | 1.41879 ns | +0.159 % | yes |
| PAD capacitance at 0.825 V | 1.92765 pF | 1.9277 pF | +0.002 % | yes |
| PAD capacitance at 2.475 V | 1.96958 pF | 1.96959 pF | +0.000 % | yes |

## Sessions

Each session is one ngspice process, and 4 ran at once. Its wall time runs from the write of its deck to its last output file.

| Session | Unreduced (s) | Reduced (s) |
|---|---|---|
| OUT to PAD point | 349 | 212 |
| PAD capacitance at both biases | 156 | 66 |

Made by `knownpad copycheck --corner tt:25 --workers 4`.
