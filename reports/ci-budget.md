# CI budget

CI runs .ci/run on a 2-core machine and must end within 60 minutes; past 50 minutes the design is changed (fewer trials, fewer corners in the signed-off set), never a bound. The times below were measured by running .ci/run on a clean clone of commit eb876d2 with an empty HOME, on an 8-core machine with no other run at the same time. .ci/run uses two ngspice workers (`make test WORKERS=2`) and `signoff run -j 2`, so no step used more than two cores, and the same sum is projected for a 2-core machine.

| Part | Time | What runs |
|---|---|---|
| set-up and netlists | 94 s | virtual environment, `pip install -e '.[test]'`, `knownpad netlist` (schematic, `signoff extract`, copy of the extraction) |
| CI sample | 450 s | `knownpad liberty --grid sample`: capacitance of 20 pins at both rails, OUT to PAD at 2 slews by 2 loads, two ngspice workers |
| pytest | 266 s | 206 tests, of which tests/test_resimulate.py (two OUT to PAD points, 141 s) and tests/test_float.py (one float run, 131 s) simulate the pad |
| sign-off logic | 275 s | 7 vectors at step_ns = 60, one ngspice run |
| sign-off arcs | 1355 s | one serial ngspice run of the OUT to PAD tables and the pin capacitances, in parallel with logic |
| sign-off liberty and rebuilt | 1 s | OpenSTA and Yosys reads, the sample against its committed copy |
| whole run | 2175 s (36 min) | the wall time that .ci/run printed |

The first clean run (commit b473a62) took 260 s for set-up, because pip fetched every wheel, and 376 s for the sample; its sign-off part was stopped when the logic check drew 64 vectors, so it is not counted here.

The sign-off part is about 1356 s for one corner, because logic runs beside arcs. Each further corner in signoff/knownpad.toml would add about that much, which would take CI past 50 minutes, so ss:125 and ff:-40 need fewer sign-off trials or a split CI before they can join the signed-off set.
