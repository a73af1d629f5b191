# Time step of PAD to IN at tt:25

Made by `python -m knownpad.pad_in reports/pad-in-step.md --corner tt:25`. Each point was run with the step and tolerance of the characterisation (the larger of 0.1 ns and 0.01 of the ramp with `trtol=0.5`, or 0.01 ns with ngspice's default tolerance for a ramp shorter than 0.1 ns) and again at the fine step given with ngspice's default tolerance. The difference may take up to 0.5 of the bound of 5 % or 2 ps, whichever is larger, because the grid's refinement leaves the other half to interpolation.

| PAD slew (ns) | Load on IN (pF) | Fine step (ns) | Table | Project (ns) | Fine (ns) | Share of the bound |
|---|---|---|---|---|---|---|
| 0.02 | 0.01 | 0.005 | cell_rise | 1.29104 | 1.29089 | 0.00 |
| 0.02 | 0.01 | 0.005 | cell_fall | 1.47067 | 1.47054 | 0.00 |
| 0.02 | 0.01 | 0.005 | rise_transition | 0.08960 | 0.08957 | 0.01 |
| 0.02 | 0.01 | 0.005 | fall_transition | 0.09548 | 0.09524 | 0.05 |
| 25 | 0.01 | 0.01 | cell_rise | 5.06604 | 5.09560 | 0.12 |
| 25 | 0.01 | 0.01 | cell_fall | 7.32970 | 7.33742 | 0.02 |
| 25 | 0.01 | 0.01 | rise_transition | 0.09034 | 0.08978 | 0.13 |
| 25 | 0.01 | 0.01 | fall_transition | 0.09788 | 0.09605 | 0.38 |
| 25 | 1.4 | 0.01 | cell_rise | 6.21554 | 6.24422 | 0.09 |
| 25 | 1.4 | 0.01 | cell_fall | 8.05208 | 8.05672 | 0.01 |
| 25 | 1.4 | 0.01 | rise_transition | 1.66060 | 1.64306 | 0.21 |
| 25 | 1.4 | 0.01 | fall_transition | 0.86327 | 0.85824 | 0.12 |

The largest difference is 0.38 of the bound (fall_transition at 25 ns and 0.01 pF).
