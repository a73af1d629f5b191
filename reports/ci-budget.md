# CI budget

CI runs .ci/run and must end within 60 minutes on a 2-core machine. Past 50 minutes projected for 2 cores, the design is changed (fewer trials, shared sessions, fewer corners in the signed-off set), never a bound. .ci/run uses every core of the machine: `make test WORKERS=$(nproc)` and `signoff run -j $(nproc)`.

The times below come from one run of .ci/run on a clean clone of commit 60a7864 with an empty HOME, on an 8-core machine with no other run at the same time. Each step of `make test` and the sign-off run printed its wall time and the user and system time of all its processes, whose sum is given here as core seconds. The set-up time is what remains of `make test` after its timed steps, and it was not split into user and system time.

| Part | Wall (s) | Core (s) | What runs |
|---|---|---|---|
| set-up | 34 | not measured | virtual environment and `pip install -e '.[test]'` |
| netlists | 34 | 46 | `knownpad netlist`: schematic, `signoff extract`, the unreduced copy, tie resistance at three corners, the characterised copy |
| CI sample | 187 | 615 | `knownpad liberty --grid sample`: capacitance of 19 inputs at both rails, PAD against its bias (two sessions of 67 points, the whole pin and its receiver cut), OUT to PAD at 2 slews by 2 loads |
| pytest | 383 | 635 | 442 tests, of which the copy check (four sessions, 194 s), the shared tt session of the float run and three OUT to PAD points (103 s), the ladder list of `knownpad reduce` (10 AC and 30 transient runs and 10 OpenSTA runs, 41 s) and the nine single-junction sessions on two workers (26 s) simulate |
| sign-off | 901 | 1318 | logic (133 s) beside arcs (672 s, one serial ngspice session), then the four faults (228 s): the predriver fault, which runs the point test on a clean copy and on the faulty copy, the m = 1 fault, which runs the single-junction test on both, and the Rg and y3 faults, which each run two tests of the ladder list on both |
| whole run | 1538 | | the wall time that .ci/run printed (25.6 minutes) |

The arcs session took 672 s here. Earlier clean runs of the same check on this machine took 581 s (commit 8f77012), 826 s (commit 4c292e8) and up to 1128 s, so the figures of a single run can be off by a third.

## Projection for 2 cores

Each part is projected as the larger of its core seconds over two and its longest chain of runs that cannot be split. The sign-off part keeps the arcs session of the budget run of commit 4c292e8 (826 s), which is longer than this run's.

| Part | Projected (s) | Reason |
|---|---|---|
| set-up | 34 | one process |
| netlists | 34 | the extraction is one process |
| CI sample | 380 | 615 core seconds over two workers, with the four OUT to PAD sessions two to a core (about 260 s) after the capacitance sessions |
| pytest | 510 | the copy check's four sessions on two cores (the unreduced OUT to PAD session and the unreduced capacitance session on one, about 290 s), then the shared tt session (103 s), the single-junction sessions (about 30 s on two cores) and the ladder list (54 core seconds, about 40 s on two cores) |
| sign-off | 1150 | the arcs session (826 s) with logic beside it on the other core, then the four faults two at a time (about 320 s) |
| sum | 2108 | 35 minutes |

The sum stays under 50 minutes for the tt corner with the OUT to PAD arc. Each further corner adds an arcs session of 581 to 1128 s and a logic run of about 114 to 133 s to the sign-off part, and its own re-simulations to pytest. If the sign-off command runs the sessions of two corners side by side under `-j 2`, ss:125 and ff:-40 together would take the projection to about 53 minutes, and if it runs them one after another, to about 68 minutes. Which of the two it does was not measured, so those corners need fewer sign-off trials or a split CI before they join the signed-off set. `knownpad cv` at ss:125 and ff:-40 is a developer run (`make cv`) and not part of CI; at ff:-40 it took 1815 s on 8 cores (11558 core seconds), against 479 s at tt.
