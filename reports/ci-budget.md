# CI budget

CI runs .ci/run and must end within 60 minutes on a 2-core machine. Past 50 minutes projected for 2 cores, the design is changed (fewer trials, shared sessions, fewer corners in the signed-off set), never a bound. .ci/run uses every core of the machine: `make test WORKERS=$(nproc)` and, beside it, `signoff run -j $(nproc)`.

The library holds tt:25 and ss:125, each with OUT to PAD, the enable, the disable and PAD to IN, so CI characterises and signs off those two corners. ff:-40 is left out of the library because its OUT to PAD tables miss the kit's median bound (signoff/pending).

## Measured on 2 cores

Runs F and G are commit ba4326b, in which every deck and the sign-off configuration name KLU as ngspice's matrix solver and the tt:25 file holds its disable, which the own session of tt:25 simulates again at three slews. Each ran on a clean clone with an empty HOME, held to two cores of an 8-core machine by `taskset`, F on cores 0 and 1 and G on cores 2 and 3. The two ran side by side with nothing else running, so they shared the machine's memory and caches. Each ended with SIGNOFF OPEN, every open item on signoff/pending, faults 4 of 4 and 979 tests passed. Each step printed its wall time and the user and system time of its processes, whose sum is given as core seconds. The set-up is what remains of the first step after its timed parts.

| Part | F wall (s) | F core (s) | G wall (s) | G core (s) | What runs |
|---|---|---|---|---|---|
| set-up | 58 | not measured | 61 | not measured | virtual environment and `pip install -e '.[test]'` |
| netlists | 71 | 77 | 73 | 83 | `knownpad netlist`: schematic, `signoff extract`, the unreduced copy, tie resistance at three corners, the characterised copy |
| CI sample and gate nets | 418 | 769 | 413 | 751 | `knownpad liberty --grid sample` (two pin capacitance, two C-V and two OUT to PAD seed sessions) beside `knownpad gatenet` (one transient of the whole pad), by `make -j 2` |
| pytest | 1399 | 728 | 1344 | 730 | 979 tests, beside the sign-off |
| sign-off | 1720 | 2570 | 1774 | 2584 | logic (645 and 858 s) beside arcs (1483 and 1540 s), then the four faults (235 and 232 s) |
| whole run | 2267 | | 2320 | | the wall time that .ci/run printed: 37.8 and 38.7 minutes |

The project parts and the sign-off held 4144 and 4148 core seconds, 34.5 and 34.6 minutes on two fully used cores. Runs D and E of the code before (commits 402e88e and 9baf4b3, Sparse 1.3, one run at a time, below) held 4840 and 5146 core seconds and took 46.0 and 48.4 minutes. The saving is 700 to 1000 core seconds, of which the sign-off gives 350 to 450 and the tests 220 to 420, although the tests now also simulate the tt:25 disable. The 2-core projection of runs F and G lies 11 to 12 minutes under the 50-minute line.

## Cost of the own re-simulations

Each part of each corner's own session was run as a session of its own on KLU, all eight side by side on the 8-core machine with nothing else running, beside a session of each corner that only loads the pad and finds its operating point (41.5 core seconds at tt:25 and 34.8 at ss:125). The table gives each part's core seconds less that load.

| Corner | Part | Core (s) |
|---|---|---|
| tt:25 | three_state_enable, two points | 54 |
| ss:125 | three_state_enable, two points | 45 |
| tt:25 | three_state_disable, three slews, two transients each | 82 |
| ss:125 | three_state_disable, three slews, two transients each | 77 |
| tt:25 | PAD to IN, three points | 42 |
| ss:125 | PAD to IN, three points | 49 |

The same parts on Sparse 1.3 took 109 and 78 core seconds for the enable, 200 for the disable at ss:125 and 67 and 68 for PAD to IN. The full characterisation is a developer run and not part of CI: `knownpad liberty` on KLU took 50 minutes at tt:25 and 45 minutes at ss:125 with three workers each, both corners side by side on the 8-core machine, against 55 and 51 minutes with four workers each on Sparse 1.3.

## A third corner

The sign-off parts of ff:-40 were measured on Sparse 1.3 by `signoff run --only logic,arcs -j 2` on a configuration that held only the ff corner with its left-out Liberty, on an 8-core machine: logic 183 s and arcs 1250 s (two serial sessions), 1436 core seconds in all. They were not measured on KLU. Scaled by the sign-off's saving from runs D and E to runs F and G (0.85 to 0.88 of its core seconds), they come to about 1250 core seconds. An ff own session would add about 300 more: its load, the three parts of the table above, and two OUT to PAD points at about 30 core seconds of analysis each (reports/solver.md). That adds about 13 minutes on two cores, so runs F and G would have taken about 51 minutes with ff:-40 in the library, under the 60-minute limit and past the 50-minute line. This is a projection, not a run.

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
