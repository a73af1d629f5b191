# Three-stated PAD against a pull at ss:125

PAD is three-stated (OE_N = 1, OUT = 0, the mode pins at their levels) and pulled through 10000 ohm to a source that steps from 0 V to 3 V and back. Made by `knownpad float --corner ss:125 --pull-ohm 10000` on sky130_fd_io__top_gpiov2.extracted.spice.

| Edge | Time constant (63 %) | Within 10 % of the rail |
|---|---|---|
| rise | 20.7 ns | 47.1 ns |
| fall | 20.3 ns | 46.6 ns |

| Tie output | Lowest | Highest |
|---|---|---|
| TIE_HI_ESD | 2.9938 V | 3.0061 V |
| TIE_LO_ESD | -0.0178 V | 0.0169 V |
