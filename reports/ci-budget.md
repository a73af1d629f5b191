# CI budget

CI runs .ci/run and must end within 60 minutes on a 2-core machine. Past 50 minutes projected for 2 cores, the design is changed (fewer trials, shared sessions, fewer corners in the signed-off set), never a bound. .ci/run uses every core of the machine: `make test WORKERS=$(nproc)` and, beside it, `signoff run -j $(nproc)`.

The library holds tt:25, ss:125 and ff:-40, each with OUT to PAD, the enable and the disable, and tt:25 and ss:125 also with PAD to IN, so CI signs off three corners and simulates again in each corner's own session what the sign-off command does not. PAD to IN of ff:-40 is left out of its file because its tables miss the kit's by more than their bound (signoff/pending).

## Measured on 2 cores

Runs I and J are runs of .ci/run on commit a5a7be7, the first with ff:-40 in the library. Each ran on a clean clone with an empty HOME, held to two cores of an 8-core machine by `taskset`, I on cores 0 and 1 and J on cores 2 and 3. The two ran side by side with nothing else running, so they shared the machine's memory and caches. Each ended with SIGNOFF OPEN, every open item on signoff/pending, faults 4 of 4 and 1075 tests passed. Each step printed its wall time and the user and system time of its processes, whose sum is given as core seconds. The set-up is what remains of the first step after its timed parts. The commits after a5a7be7 change the reading of the kit's hd tables in knownpad/hdcells.py, which no CI test simulates, and documents, and were not timed apart.

| Part | I wall (s) | I core (s) | J wall (s) | J core (s) | What runs |
|---|---|---|---|---|---|
| set-up | 33 | not measured | 33 | not measured | virtual environment and `pip install -e '.[test]'` |
| netlists | 42 | 47 | 42 | 47 | `knownpad netlist`: schematic, `signoff extract`, the unreduced copy, tie resistance at three corners, the characterised copy |
| CI sample and gate nets | 268 | 481 | 253 | 481 | `knownpad liberty --grid sample` (380 and 380 core seconds) beside `knownpad gatenet` (102 and 101), by `make -j 2` |
| pytest | 1204 | 686 | 1211 | 679 | 1075 tests, with the own sessions of tt:25, ss:125 and ff:-40, beside the sign-off |
| sign-off | 2187 | 3057 | 2166 | 3091 | logic (837 and 885 s) beside arcs (2018 and 1996 s) at three corners, then the four faults (168 and 169 s) |
| whole run | 2529 | | 2495 | | the wall time that .ci/run printed: 42.2 and 41.6 minutes |

The project parts and the sign-off held 4271 and 4298 core seconds, 35.6 and 35.8 minutes on two fully used cores, and the runs took 42.2 and 41.6 minutes, 7.8 and 8.4 minutes under the 50-minute line. Against runs F and G of the two-corner library (below), the sign-off grew by about 500 core seconds, while the CI sample took about 280 core seconds less and the tests, which now also simulate ff:-40 in its own session, about 40 less. The sample and the tests did not change between the two pairs of runs except for the ff:-40 points, so these differences are the spread between runs on a shared machine as much as any change of the code.

The projection of the earlier version of this report, about 51 minutes with ff:-40 in the library, added the ff sign-off parts and an ff own session (about 300 core seconds) to runs F and G. The ff sign-off parts were measured on Sparse 1.3 by `signoff run --only logic,arcs -j 2` on a configuration that held only ff:-40 (1436 core seconds) and scaled to KLU (about 1250 core seconds). The measured sign-off at three corners lay about 750 core seconds under that sum.

## Earlier runs with two corners

Runs F and G are runs of .ci/run on commit ba4326b, in which the library held tt:25 and ss:125 and every deck and the sign-off configuration name KLU as ngspice's matrix solver. Each ran on a clean clone with an empty HOME, held to two cores of an 8-core machine by `taskset`, F on cores 0 and 1 and G on cores 2 and 3, side by side with nothing else running. Each ended with SIGNOFF OPEN, faults 4 of 4 and 979 tests passed.

| Part | F wall (s) | F core (s) | G wall (s) | G core (s) | What runs |
|---|---|---|---|---|---|
| set-up | 58 | not measured | 61 | not measured | virtual environment and `pip install -e '.[test]'` |
| netlists | 71 | 77 | 73 | 83 | `knownpad netlist`: schematic, `signoff extract`, the unreduced copy, tie resistance at three corners, the characterised copy |
| CI sample and gate nets | 418 | 769 | 413 | 751 | `knownpad liberty --grid sample` (two pin capacitance, two C-V and two OUT to PAD seed sessions) beside `knownpad gatenet` (one transient of the whole pad), by `make -j 2` |
| pytest | 1399 | 728 | 1344 | 730 | 979 tests, beside the sign-off |
| sign-off | 1720 | 2570 | 1774 | 2584 | logic (645 and 858 s) beside arcs (1483 and 1540 s), then the four faults (235 and 232 s) |
| whole run | 2267 | | 2320 | | the wall time that .ci/run printed: 37.8 and 38.7 minutes |

The project parts and the sign-off held 4144 and 4148 core seconds, 34.5 and 34.6 minutes on two fully used cores. Runs D and E of the code before (commits 402e88e and 9baf4b3, Sparse 1.3, one run at a time, below) held 4840 and 5146 core seconds and took 46.0 and 48.4 minutes. The saving is 700 to 1000 core seconds, of which the sign-off gives 350 to 450 and the tests 220 to 420, although the tests now also simulate the tt:25 disable. They took 37.8 and 38.7 minutes.

## Cost of the own re-simulations

Each part of each corner's own session was run once as a session of its own on KLU, outside any command of the project, so no command here makes the table again. The eight sessions ran side by side on the 8-core machine with nothing else running, beside a session of each corner that only loads the pad and finds its operating point (41.5 core seconds at tt:25 and 34.8 at ss:125). The table gives each part's core seconds less that load.

| Corner | Part | Core (s) |
|---|---|---|
| tt:25 | three_state_enable, two points | 54 |
| ss:125 | three_state_enable, two points | 45 |
| tt:25 | three_state_disable, three slews, two transients each | 82 |
| ss:125 | three_state_disable, three slews, two transients each | 77 |
| tt:25 | PAD to IN, three points | 42 |
| ss:125 | PAD to IN, three points | 49 |

These parts were measured before the disable runs moved to Gear's method and before ff:-40 joined the library, and were not measured at ff:-40. The cost of the ff:-40 session is inside the pytest row of runs I and J. The same parts on Sparse 1.3 took 109 and 78 core seconds for the enable, 200 for the disable at ss:125 and 67 and 68 for PAD to IN. The full characterisation is a developer run and not part of CI: `knownpad liberty` on KLU took 50 minutes at tt:25 and 45 minutes at ss:125 with three workers each, both corners side by side on the 8-core machine, against 55 and 51 minutes with four workers each on Sparse 1.3. `knownpad liberty --corners ff:-40` took 50.4 minutes (3023 s) with four workers, beside other runs that kept the 8-core machine busy.

## Earlier runs on Sparse 1.3

Five runs of .ci/run, each on a clean clone with an empty HOME, held to two cores of an 8-core machine by `taskset -c 0,1` with nothing else running beside them. Run A is commit d8b4e9a, which holds the OE_N arcs. Run B is commit 619df5c, which starts the own sessions before the first test, lets the other tests yield the cores to them, and reads a raw file's vectors in one pass. Run C is commit 6f7ab86, whose code is that of run B. Run D is commit 402e88e, which adds PAD to IN and runs the sign-off beside `make test`, once the netlists, the CI sample and the gate-net deck are built. Run E is commit 9baf4b3, whose code is that of run D. The tt:25 disable was left out of the library in all five, so no own session simulated it.

| Part | A wall (s) | B wall (s) | B core (s) | C wall (s) | C core (s) | D wall (s) | D core (s) | E wall (s) | E core (s) | What runs |
|---|---|---|---|---|---|---|---|---|---|---|
| set-up | 74 | 48 | not measured | 72 | not measured | 68 | not measured | 70 | not measured | virtual environment and `pip install -e '.[test]'` |
| netlists | 69 | 48 | 54 | 74 | 83 | 59 | 65 | 71 | 81 | `knownpad netlist`: schematic, `signoff extract`, the unreduced copy, tie resistance at three corners, the characterised copy |
| CI sample and gate nets | 505 | 471 | 887 | 580 | 1093 | 474 | 903 | 467 | 882 | `knownpad liberty --grid sample` (two pin capacitance, two C-V and two OUT to PAD seed sessions) beside `knownpad gatenet` (one transient of the whole pad) |
| pytest | 609 | 448 | 878 | 513 | 1000 | 1492 | 950 | 1660 | 1147 | 827 tests in runs B and C and 881 in runs D and E. In run A the tests waited 416 s for the own sessions of tt:25 and ss:125, with one core idle once tt:25 had ended; in runs B and C the sessions run beside the rest, and in runs D and E the tests run beside the sign-off |
| sign-off | 1741 | 1954 | 3455 | 1822 | 3280 | 2158 | 2922 | 2295 | 3036 | logic (577, 677, 668, 921 and 1104 s) beside arcs (1399, 1607, 1533, 1832 and 2003 s), then the four faults (341, 345, 287, 325 and 290 s) |
| whole run | 2998 | 2969 | | 3061 | | 2758 | | 2903 | | the wall time that .ci/run printed: 50.0, 49.5, 51.0, 46.0 and 48.4 minutes |
