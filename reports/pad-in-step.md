# Time step of PAD to IN at tt:25

Made by `python -m knownpad.pad_in reports/pad-in-step.md --corner tt:25`. Each point was run with the step and tolerance of the characterisation (the larger of 0.1 ns and 0.01 of the ramp, `trtol=0.5`) and again at the fine step given with ngspice's default tolerance. The difference may take up to 0.5 of the bound of 5 % or 2 ps, whichever is larger, because the grid's refinement leaves the other half to interpolation.

| PAD slew (ns) | Load on IN (pF) | Fine step (ns) | Table | Project (ns) | Fine (ns) | Share of the bound |
|---|---|---|---|---|---|---|
| 0.02 | 0.01 | 0.005 | cell_rise | 1.29211 | 1.29089 | 0.02 |
| 0.02 | 0.01 | 0.005 | cell_fall | 1.47036 | 1.47054 | 0.00 |
| 0.02 | 0.01 | 0.005 | rise_transition | 0.09050 | 0.08957 | 0.21 |
| 0.02 | 0.01 | 0.005 | fall_transition | 0.09724 | 0.09524 | 0.42 |
| 25 | 0.01 | 0.01 | cell_rise | 5.06604 | 5.09560 | 0.12 |
| 25 | 0.01 | 0.01 | cell_fall | 7.32970 | 7.33742 | 0.02 |
| 25 | 0.01 | 0.01 | rise_transition | 0.09034 | 0.08978 | 0.13 |
| 25 | 0.01 | 0.01 | fall_transition | 0.09788 | 0.09605 | 0.38 |
| 25 | 1.4 | 0.01 | cell_rise | 6.21554 | 6.24422 | 0.09 |
| 25 | 1.4 | 0.01 | cell_fall | 8.05205 | 8.05672 | 0.01 |
| 25 | 1.4 | 0.01 | rise_transition | 1.66059 | 1.64306 | 0.21 |
| 25 | 1.4 | 0.01 | fall_transition | 0.86420 | 0.85824 | 0.14 |

The largest difference is 0.42 of the bound (fall_transition at 0.02 ns and 0.01 pF).
