# CI budget

CI runs .ci/run and must end within 60 minutes on a 2-core machine. Past 50 minutes projected for 2 cores, the design is changed (fewer trials, shared sessions, fewer corners in the signed-off set), never a bound. .ci/run uses every core of the machine: `make test WORKERS=$(nproc)` and `signoff run -j $(nproc)`.

The times below come from two runs of .ci/run, each on a clean clone with an empty HOME on an 8-core machine with no other run at the same time: commit 60a7864, and commit 2e395d4, which added the deck of the predriver-to-gate nets (`knownpad gatenet`) and its tests. Each step of `make test` and the sign-off run printed its wall time and the user and system time of all its processes, whose sum is given here as core seconds. The set-up time is what remains of `make test` after its timed steps, and it was not split into user and system time.

| Part | 60a7864 wall (s) | 60a7864 core (s) | 2e395d4 wall (s) | 2e395d4 core (s) | What runs |
|---|---|---|---|---|---|
| set-up | 34 | not measured | 70 | not measured | virtual environment and `pip install -e '.[test]'`, which now takes klayout too |
| netlists | 34 | 46 | 62 | 81 | `knownpad netlist`: schematic, `signoff extract`, the unreduced copy, tie resistance at three corners, the characterised copy |
| CI sample | 187 | 615 | 353 | 1234 | `knownpad liberty --grid sample`: capacitance of 19 inputs at both rails, PAD against its bias (two sessions of 67 points, the whole pin and its receiver cut), OUT to PAD at 2 slews by 2 loads |
| gate nets | | | 278 | 279 | `knownpad gatenet`: the layout cut, Magic's extraction with resistance (about 25 s), the gate loads, and one transient of the whole pad for the predriver's resistance (one process) |
| pytest | 383 | 635 | 638 | 1068 | 442 tests at 60a7864 and 592 at 2e395d4, of which the copy check (four sessions, 194 s and 298 s), the shared tt session of the float run and three OUT to PAD points (103 s and 159 s), the ladder list of `knownpad reduce` (41 s and 67 s), the nine single-junction sessions and, at 2e395d4, the gate nets (about 25 s) simulate |
| sign-off | 901 | 1318 | 1448 | 2279 | logic (133 s and 206 s) beside arcs (672 s and 959 s, one serial ngspice session), then the four faults (228 s and 486 s) |
| whole run | 1538 | | 2850 | | the wall time that .ci/run printed (25.6 and 47.5 minutes) |

Every part that both runs share took 1.4 to 2.1 times as long in the run of 2e395d4, in core seconds as in wall time. The ladder list alone, which 2e395d4 does not change, took 62 s at commit f648e1c on the same machine that day, against 41 s in the run of 60a7864, so the machine was slower and the change did not cause it. Earlier clean runs of the arcs session took 581 s (commit 8f77012), 826 s (commit 4c292e8) and up to 1128 s.

## Projection for 2 cores

Each part is projected as the larger of its core seconds over two and its longest chain of runs that cannot be split.

| Part | At the speed of 60a7864 (s) | At the speed of 2e395d4 (s) | Reason |
|---|---|---|---|
| set-up | 34 | 70 | one process |
| netlists | 34 | 62 | the extraction is one process |
| CI sample | 380 | 617 | core seconds over two workers, with the four OUT to PAD sessions two to a core after the capacitance sessions |
| gate nets | 200 | 278 | the predriver transient is one process; the figure at the speed of 60a7864 is the run of 2e395d4 scaled by 0.7 |
| pytest | 530 | 560 | the copy check's four sessions on two cores (about 290 s and 400 s), then the shared tt session, the single-junction sessions, the ladder list and the gate nets |
| sign-off | 1150 | 1640 | the arcs session (826 s and 959 s) with logic beside it on the other core, then the four faults two at a time (about 320 s and 680 s) |
| sum | 2328 | 3227 | 39 and 54 minutes |

At the speed of the run of 60a7864 the sum stays under 50 minutes for the tt corner with the OUT to PAD arc and the gate nets. At the speed of the run of 2e395d4 it passes the 50-minute line and stays under 60 minutes, and that stands in signoff/pending. The gate nets add about 4 to 5 minutes, nearly all of it the transient of the whole pad. The largest parts that could shrink are the faults, of which the two reduce faults each run the whole ladder list on a clean and on a faulty copy, and the copy check's two unreduced sessions. Each further corner adds an arcs session of 581 to 1128 s and a logic run of about 114 to 206 s to the sign-off part, and its own re-simulations to pytest, so ss:125 and ff:-40 need fewer sign-off trials or a split CI before they join the signed-off set. `knownpad cv` at ss:125 and ff:-40 is a developer run (`make cv`) and not part of CI; at ff:-40 it took 1815 s on 8 cores (11558 core seconds), against 479 s at tt.
