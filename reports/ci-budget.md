# CI budget

CI runs .ci/run and must end within 60 minutes on a 2-core machine. Past 50 minutes projected for 2 cores, the design is changed (fewer trials, shared sessions, fewer corners in the signed-off set), never a bound. .ci/run uses every core of the machine: `make test WORKERS=$(nproc)` and `signoff run -j $(nproc)`.

The library holds tt:25 and ss:125, so CI characterises and signs off those two corners. ff:-40 is left out of the library because its tables miss the kit's median bound (signoff/pending), and its sign-off parts were measured in a developer run so that the cost of a third corner is known.

## Measured parts

The times of the first two columns come from one run of .ci/run on a clean clone of commit efc9796 with an empty HOME, on an 8-core machine with no other run at the same time. Its sign-off verdict was SIGNOFF FAIL, only because signoff/pending did not yet hold the three logic items of ss:125, which the next commit adds; every check ran to its end. Each step of `make test` and the sign-off run printed its wall time and the user and system time of all its processes, whose sum is given here as core seconds. The set-up time is what remains of `make test` after its timed steps.

| Part | Wall (s) | Core (s) | What runs |
|---|---|---|---|
| set-up | 58 | not measured | virtual environment and `pip install -e '.[test]'` |
| netlists | 54 | 71 | `knownpad netlist`: schematic, `signoff extract`, the unreduced copy, tie resistance at three corners, the characterised copy |
| CI sample and gate nets | 274 | 1135 | `knownpad liberty --grid sample` (274 s wall, 952 core seconds) beside `knownpad gatenet` (189 s wall, 183 core seconds, nearly all one transient of the whole pad) |
| pytest | 313 | 528 | 704 tests; the own sessions of tt:25 and ss:125 side by side (149 s, the float run and the re-simulated points of each corner), the ladder list (66 s) and the single-junction sessions (38 s) simulate. The copy check no longer simulates in CI |
| sign-off | 1200 | 2578 | logic at both corners (199 s) beside arcs (1031 s: tt:25 about 820 s and ss:125 about 1040 s, each two serial ngspice sessions), then the four faults (168 s) |
| whole run | 1898 | | the wall time that .ci/run printed (31.6 minutes) |

The sign-off parts of ff:-40 were measured by `signoff run --only logic,arcs -j 2` on a configuration that held only the ff corner with its left-out Liberty, on the same machine with one single-process float run beside it: logic 183 s and arcs 1250 s (two serial sessions), 1436 core seconds in all.

## Projection for 2 cores

Each part is projected as the larger of its core seconds over two and its longest chain of runs that cannot be split.

| Part | tt:25 and ss:125 (s) | With ff:-40 as well (s) | Reason |
|---|---|---|---|
| set-up | 58 | 58 | one process |
| netlists | 54 | 54 | the extraction is one process |
| CI sample and gate nets | 568 | 568 | core seconds over two workers; the gate nets' transient (189 s) is shorter |
| pytest | 320 | 470 | the two own sessions side by side (149 s), the other simulating tests at half their parallel core seconds and the single-threaded rest (about 170 s); a third own session of about 150 s would follow the first two on two cores |
| sign-off | 1295 | 2012 | logic and arcs of every corner on two cores, 2250 core seconds at two corners and 3683 at three, whose longest arcs session (1040 s and 1250 s) is shorter than half of them; then the faults (328 core seconds, about 170 s) |
| sum | 2295 | 3162 | 38.3 and 52.7 minutes |

The two corners of the library stay under the 50-minute line. A third corner in the library would pass it by about 2.7 minutes, so ff:-40 needs a saving in the sign-off or own runs, or fewer own re-simulations, before it can join. The copy check, which took 303 s of the pytest wall time in the run of commit 1c8f698, is now a developer run whose report CI holds by its digests. The predriver fault's command simulates only its own point, because each corner's own session holds only what the collected test files read.
