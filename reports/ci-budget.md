# CI budget

CI runs .ci/run and must end within 60 minutes on a 2-core machine. Past 50 minutes projected for 2 cores, the design is changed (fewer trials, shared sessions, fewer corners in the signed-off set), never a bound. .ci/run uses every core of the machine: `make test WORKERS=$(nproc)` and, beside it, `signoff run -j $(nproc)`.

The library holds tt:25 and ss:125, so CI characterises and signs off those two corners. ff:-40 is left out of the library because its OUT to PAD tables miss the kit's median bound (signoff/pending).

## Measured on 2 cores

Five runs of .ci/run, each on a clean clone with an empty HOME, held to two cores of an 8-core machine by `taskset -c 0,1` with nothing else running beside them. Run A is commit d8b4e9a, which holds the OE_N arcs. Run B is commit 619df5c, which starts the own sessions before the first test, lets the other tests yield the cores to them, and reads a raw file's vectors in one pass (spicelib read a binary file's whole data block once for each vector it was asked for, which cost the ladder list 65 of its 103 seconds). Run C is commit 6f7ab86, whose code is that of run B. Run D is commit 402e88e, which adds PAD to IN and runs the sign-off beside `make test`, once the netlists, the CI sample and the gate-net deck are built. Run E is commit 9baf4b3, whose code is that of run D. Each ended with SIGNOFF OPEN, every open item on signoff/pending, and faults 4 of 4. Each step printed its wall time and the user and system time of its processes, whose sum is given as core seconds. The set-up is what remains of the first step after its timed parts.

| Part | A wall (s) | B wall (s) | B core (s) | C wall (s) | C core (s) | D wall (s) | D core (s) | E wall (s) | E core (s) | What runs |
|---|---|---|---|---|---|---|---|---|---|---|
| set-up | 74 | 48 | not measured | 72 | not measured | 68 | not measured | 70 | not measured | virtual environment and `pip install -e '.[test]'` |
| netlists | 69 | 48 | 54 | 74 | 83 | 59 | 65 | 71 | 81 | `knownpad netlist`: schematic, `signoff extract`, the unreduced copy, tie resistance at three corners, the characterised copy |
| CI sample and gate nets | 505 | 471 | 887 | 580 | 1093 | 474 | 903 | 467 | 882 | `knownpad liberty --grid sample` (two pin capacitance, two C-V and two OUT to PAD seed sessions) beside `knownpad gatenet` (one transient of the whole pad) |
| pytest | 609 | 448 | 878 | 513 | 1000 | 1492 | 950 | 1660 | 1147 | 827 tests in runs B and C and 881 in runs D and E. In run A the tests waited 416 s for the own sessions of tt:25 and ss:125, with one core idle once tt:25 had ended; in runs B and C the sessions run beside the rest, and in runs D and E the tests run beside the sign-off |
| sign-off | 1741 | 1954 | 3455 | 1822 | 3280 | 2158 | 2922 | 2295 | 3036 | logic (577, 677, 668, 921 and 1104 s) beside arcs (1399, 1607, 1533, 1832 and 2003 s), then the four faults (341, 345, 287, 325 and 290 s) |
| whole run | 2998 | 2969 | | 3061 | | 2758 | | 2903 | | the wall time that .ci/run printed: 50.0, 49.5, 51.0, 46.0 and 48.4 minutes |

The same work took up to a fifth more core seconds from one run to the next: the project's own parts 1819 core seconds in run B and 2176 in run C, the sign-off 3084 in run A and 3455 in run B. Up to run C the sign-off was one chain on two cores after the tests: the faults start only when the arcs check ends, and the arcs check shares the cores with the logic check for its first ten minutes, so a core stood idle for part of it. The 2-core time of that code lay on both sides of the 50-minute line, 45.9 minutes at its best parts (run B's own parts with run A's sign-off) and 51.0 minutes as run C measured. In runs D and E the sign-off starts once the netlists and the sample exist and the tests fill its idle core, so the runs took 46.0 and 48.4 minutes with the PAD to IN points added. Their project parts and sign-off held 4840 and 5146 core seconds, 40.3 and 42.9 minutes on two fully used cores, and most of the rest is the set-up and the 666 and 634 s after the tests ended, when the sign-off's arcs check and faults ran alone. The two runs of one code differ by 2.4 minutes, so the margin under the 50-minute line is small, and a further arc or corner needs a saving of its own.

## Cost of the OE_N arcs in CI

The sample holds no OE_N arc, and the sign-off arcs check simulates neither the enable nor the disable (signoff/pending, `arc:OE_N-PAD:enable/signoff`), so the arcs cost CI only their points in the own sessions. Each part of each corner's session was run as a session of its own, each on its own core with nothing else running, and a session that only loads the pad at ss:125 was timed beside them (36.9 core seconds); the table gives each part's core seconds less that load, at both corners.

| Corner | Part | Core (s) |
|---|---|---|
| tt:25 | three_state_enable, two points | 109 |
| ss:125 | three_state_enable, two points | 78 |
| ss:125 | three_state_disable, three slews, two transients each | 200 |

At ss:125 a disable transient costs about 33 s, against about 39 s for an enable point, which holds two edges. tt:25 has no disable to simulate again, because its disable is left out of the library (signoff/pending). The full characterisation of both arcs is a developer run and not part of CI: `knownpad liberty` took 60 minutes at tt:25 and 56 minutes at ss:125 with four workers, wall time of the whole command with OUT to PAD and the pin capacitances.

## Cost of PAD to IN in CI

The sample holds no PAD to IN table, and the sign-off arcs check simulates none (signoff/pending, `arc:PAD-IN/signoff`), so the arc costs CI only its three points in each corner's own session (tests/test_pad_in.py). Each corner's three points were run as a session of their own, beside a session that only loads the pad at ss:125 and finds its operating point (37.3 core seconds), on the 8-core machine while the time step check of PAD to IN ran on five other cores. The table gives each session's core seconds less that load.

| Corner | Part | Core (s) |
|---|---|---|
| tt:25 | PAD to IN, three points | 67 |
| ss:125 | PAD to IN, three points | 68 |

A point costs about 22 core seconds, because the step is at least 0.1 ns and 1 % of a slow ramp, and the truncation control refines it only where IN switches. The full characterisation is a developer run: `knownpad liberty` with PAD to IN took 55 minutes at tt:25 and 51 minutes at ss:125 with four workers each, both corners side by side on the 8-core machine.

## A third corner

The sign-off parts of ff:-40 were measured earlier by `signoff run --only logic,arcs -j 2` on a configuration that held only the ff corner with its left-out Liberty, on an 8-core machine: logic 183 s and arcs 1250 s (two serial sessions), 1436 core seconds in all. On two cores that adds about 720 s to the sign-off, and an ff own session with its enable and disable points about 200 s more, which takes runs B and C past 60 minutes. With its three PAD to IN points (about 68 core seconds more), the same parts come to about 1700 core seconds, 14 minutes on two cores, so runs D and E would have taken about 60 and 63 minutes, at or past the 60-minute limit. ff:-40 can join the library only with a saving in the sign-off or the own runs, or fewer own re-simulations.
