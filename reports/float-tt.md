# Three-stated PAD against a pull at tt:25

PAD is three-stated (OE_N = 1, OUT = 0, the mode pins at their levels) and pulled through 10000 ohm to a source that steps from 0 V to 3.3 V and back. Made by `knownpad float --corner tt:25 --pull-ohm 10000` on sky130_fd_io__top_gpiov2.extracted.spice.

| Edge | Time constant (63 %) | Within 10 % of the rail |
|---|---|---|
| rise | 20.2 ns | 46.1 ns |
| fall | 19.8 ns | 45.5 ns |

| Tie output | Lowest | Highest |
|---|---|---|
| TIE_HI_ESD | 3.2946 V | 3.3068 V |
| TIE_LO_ESD | -0.0172 V | 0.0191 V |
