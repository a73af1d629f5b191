# CI budget

CI runs .ci/run and must end within 60 minutes on a 2-core machine. Past 50 minutes projected for 2 cores, the design is changed (fewer trials, shared sessions, fewer corners in the signed-off set), never a bound. .ci/run uses every core of the machine: `make test WORKERS=$(nproc)` and `signoff run -j $(nproc)`.

The times below come from one run of .ci/run on a clean clone of commit 4c292e8 with an empty HOME, on an 8-core machine with no other run at the same time. Each step of `make test` and the sign-off run printed its wall time and the user and system time of all its processes, whose sum is given here as core seconds. The set-up time is what remains of `make test` after its timed steps, and it was not split into user and system time.

| Part | Wall (s) | Core (s) | What runs |
|---|---|---|---|
| set-up | 56 | not measured | virtual environment and `pip install -e '.[test]'` |
| netlists | 52 | 70 | `knownpad netlist`: schematic, `signoff extract`, the unreduced copy, tie resistance at three corners, the characterised copy |
| CI sample | 142 | 748 | `knownpad liberty --grid sample`: capacitance of 20 pins at both rails, OUT to PAD at 2 slews by 2 loads |
| pytest | 362 | 631 | 240 tests, of which the copy check (four sessions, 216 s) and the shared tt session of the float run and three OUT to PAD points (131 s) simulate the pad |
| sign-off | 1159 | 1338 | logic (165 s) beside arcs (826 s, one serial ngspice session), then the predriver fault (331 s), which runs the point test on a clean copy and on the faulty copy |
| whole run | 1771 | | the wall time that .ci/run printed (29.5 minutes) |

## Projection for 2 cores

Each part is projected as the larger of its core seconds over two and its longest chain of runs that cannot be split.

| Part | Projected (s) | Reason |
|---|---|---|
| set-up | 56 | one process |
| netlists | 60 | the extraction is one process |
| CI sample | 400 | 748 core seconds over two workers, with some imbalance between the workers' shares |
| pytest | 440 | the copy check's four sessions on two cores (the unreduced OUT to PAD session and the unreduced capacitance session on one, about 290 s), then the shared tt session (131 s) |
| sign-off | 1200 | the arcs session (826 s) with logic beside it on the other core, then the fault (331 s) |
| sum | 2156 | 36 minutes |

The sum stays under 50 minutes for the tt corner with the OUT to PAD arc. Each further corner adds an arcs session of about 826 s and a logic run of about 165 s to the sign-off part, and its own re-simulations to pytest. If the sign-off command runs the sessions of two corners side by side under `-j 2`, ss:125 and ff:-40 together would take the projection to about 55 minutes, and if it runs them one after another, to about 68 minutes. Which of the two it does was not measured, so those corners need fewer sign-off trials or a split CI before they join the signed-off set.
