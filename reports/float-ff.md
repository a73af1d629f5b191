# Three-stated PAD against a pull at ff:-40

PAD is three-stated (OE_N = 1, OUT = 0, the mode pins at their levels) and pulled through 10000 ohm to a source that steps from 0 V to 5.5 V and back. Made by `knownpad float --corner ff:-40 --pull-ohm 10000` on sky130_fd_io__top_gpiov2.extracted.spice.

| Edge | Time constant (63 %) | Within 10 % of the rail |
|---|---|---|
| rise | 19.5 ns | 44.4 ns |
| fall | 19.1 ns | 44.2 ns |

| Tie output | Lowest | Highest |
|---|---|---|
| TIE_HI_ESD | 5.4906 V | 5.5058 V |
| TIE_LO_ESD | -0.0267 V | 0.0116 V |
