from pathlib import Path

import pytest

from knownpad import arcs, kit, tables
from test_library import LIBRARY, committed

# by corner, the points where the sign-off arcs check placed the whole index_2 outside PAD, on the grid
# and between points, given as table slew and outside load (index_2 less the capacitance of PAD)
RESIMULATED = {
    "tt:25": [(0.02, 8.75), (0.21, 16.25)],
    "ss:125": [(0.02, 8.75), (0.95, 6.875), (0.02, 20.0)],
}
BOUND_PCT = 5.0
BOUND_NS = 0.002


def within(table_ns, simulated_ns):
    return abs(table_ns - simulated_ns) <= max(BOUND_PCT / 100.0 * abs(simulated_ns), BOUND_NS)


def test_every_library_corner_has_its_points():
    assert set(RESIMULATED) == set(LIBRARY)


@pytest.mark.parametrize("kind", arcs.KINDS)
@pytest.mark.parametrize("corner, slew, outside",
                         [(corner, *point) for corner, points in RESIMULATED.items() for point in points])
def test_table_agrees_with_ngspice_at_outside_load(own_runs, kind, corner, slew, outside):
    library = committed(corner)
    table = kit.kit_table(library, "PAD", "OUT", "", kind)
    index = outside + kit.read_header(library).pins["PAD"].capacitance
    value = tables.interpolate(table, slew, index)
    simulated = own_runs[corner]["points"][(slew, outside)][kind]
    assert within(value, simulated), (f"{corner} {kind} at {slew} ns, index {index:.5f} pF: table {value}, "
                                      f"ngspice {simulated}")


def test_bound_just_past_fails():
    assert within(1.049, 1.0)
    assert not within(1.051, 1.0)
    assert within(0.951, 1.0)
    assert not within(0.949, 1.0)
    assert within(0.0119, 0.010)
    assert not within(0.0121, 0.010)
