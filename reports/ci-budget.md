# CI budget

CI runs .ci/run and must end within 60 minutes on a 2-core machine. Past 50 minutes projected for 2 cores, the design is changed (fewer trials, shared sessions, fewer corners in the signed-off set), never a bound. .ci/run uses every core of the machine: `make test WORKERS=$(nproc)` and `signoff run -j $(nproc)`.

The times below come from two runs of .ci/run, each on a clean clone with an empty HOME on an 8-core machine with no other run at the same time: commit 60a7864, and commit 1c8f698, which adds the deck of the predriver-to-gate nets (`knownpad gatenet`) and its tests, and lets the two reduce faults run only the ladders' AC fits. Each step of `make test` and the sign-off run printed its wall time and the user and system time of all its processes, whose sum is given here as core seconds. The set-up time is what remains of `make test` after its timed steps, and it was not split into user and system time.

| Part | 60a7864 wall (s) | 60a7864 core (s) | 1c8f698 wall (s) | 1c8f698 core (s) | What runs |
|---|---|---|---|---|---|
| set-up | 34 | not measured | 60 | not measured | virtual environment and `pip install -e '.[test]'`, which now takes klayout too |
| netlists | 34 | 46 | 55 | 73 | `knownpad netlist`: schematic, `signoff extract`, the unreduced copy, tie resistance at three corners, the characterised copy |
| CI sample | 187 | 615 | 350 | 1238 | `knownpad liberty --grid sample`: capacitance of 19 inputs at both rails, PAD against its bias (two sessions of 67 points, the whole pin and its receiver cut), OUT to PAD at 2 slews by 2 loads |
| gate nets | | | 264 | 264 | `knownpad gatenet`: the layout cut, Magic's extraction with resistance (about 25 s), the gate loads, and one transient of the whole pad for the predriver's resistance (one process) |
| pytest | 383 | 635 | 672 | 1121 | 442 tests at 60a7864 and 592 at 1c8f698, of which the copy check (four sessions, 194 s and 303 s), the shared tt session of the float run and three OUT to PAD points (103 s and 156 s), the ladder list of `knownpad reduce` (41 s and 82 s), the nine single-junction sessions and, at 1c8f698, the gate nets (about 25 s) simulate |
| sign-off | 901 | 1318 | 1599 | 2149 | logic (133 s and 234 s) beside arcs (672 s and 1060 s, one serial ngspice session), then the four faults (228 s and 537 s); at 1c8f698 the predriver fault's point test took 206 s on the clean and on the faulty copy, and each reduce fault 2 to 3 s |
| whole run | 1538 | | 3000 | | the wall time that .ci/run printed (25.6 and 50.0 minutes) |

Every part that both runs share took 1.5 to 2.3 times as long in the run of 1c8f698, in core seconds as in wall time. The ladder list alone took 62 s at commit f648e1c on the same machine that day, against 41 s in the run of 60a7864, so the machine was slower and the change did not cause it. Earlier clean runs of the arcs session took 581 s (commit 8f77012), 826 s (commit 4c292e8) and up to 1128 s.

## Projection for 2 cores

Each part is projected as the larger of its core seconds over two and its longest chain of runs that cannot be split.

| Part | At the speed of 60a7864 (s) | At the speed of 1c8f698 (s) | Reason |
|---|---|---|---|
| set-up | 34 | 60 | one process |
| netlists | 34 | 55 | the extraction is one process |
| CI sample | 380 | 619 | core seconds over two workers, with the four OUT to PAD sessions two to a core after the capacitance sessions |
| gate nets | 180 | 264 | the predriver transient is one process; the figure at the speed of 60a7864 is the run of 1c8f698 scaled by 0.7 |
| pytest | 530 | 560 | the copy check's four sessions on two cores (about 290 s and 400 s), then the shared tt session, the single-junction sessions, the ladder list and the gate nets |
| sign-off | 1100 | 1460 | the arcs session (826 s and 1060 s) with logic beside it on the other core, then the faults two at a time: the predriver fault's build and point test on one core beside the clean point test and the m = 1 fault on the other (about 270 s and 400 s) |
| sum | 2258 | 3018 | 37.6 and 50.3 minutes |

At the speed of the run of 60a7864 the sum stays under 50 minutes for the tt corner with the OUT to PAD arc and the gate nets. At the speed of the run of 1c8f698 it passes the 50-minute line by 18 s and stays under 60 minutes, and that stands in signoff/pending. The gate nets add about 4 to 5 minutes, nearly all of it the transient of the whole pad. The largest parts that could shrink are the arcs session, the predriver fault's two point tests and the copy check's two unreduced sessions. Each further corner adds an arcs session of 581 to 1128 s and a logic run of about 114 to 234 s to the sign-off part, and its own re-simulations to pytest, so ss:125 and ff:-40 need fewer sign-off trials or a split CI before they join the signed-off set. `knownpad cv` at ss:125 and ff:-40 is a developer run (`make cv`) and not part of CI; at ff:-40 it took 1815 s on 8 cores (11558 core seconds), against 479 s at tt.
