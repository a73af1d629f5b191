from pathlib import Path

import pytest

from knownpad import arcs, kit, tables
from test_library import LIBRARY, committed

# by corner, the points where the sign-off arcs check placed the whole index_2 outside PAD, on the grid
# and between points, given as table slew and outside load (index_2 less the capacitance of PAD)
RESIMULATED = {
    "tt:25": [(0.02, 8.75), (0.21, 16.25)],
    "ss:125": [(0.02, 8.75), (0.95, 6.875), (0.02, 20.0)],
    "ff:-40": [(0.02, 1.0), (0.02, 5.0), (0.21, 35.0)],
}
# by corner, the three_state_enable points simulated again with the table's outside load, because the
# sign-off arcs check simulates no enable table: one grid point and one point between grid points in both axes
ENABLE_POINTS = {
    "tt:25": [(0.02, 3.0), (0.95, 16.25)],
    "ss:125": [(0.4, 12.5), (0.21, 27.5)],
    "ff:-40": [(0.4, 12.5), (0.21, 27.5)],
}
BOUND_PCT = 5.0
BOUND_NS = 0.002


def within(table_ns, simulated_ns):
    return abs(table_ns - simulated_ns) <= max(BOUND_PCT / 100.0 * abs(simulated_ns), BOUND_NS)


def test_every_library_corner_has_its_points():
    assert set(RESIMULATED) == set(LIBRARY)
    assert set(ENABLE_POINTS) == set(LIBRARY)


def enable_table(corner, kind):
    return kit.kit_table(committed(corner), "PAD", "OE_N", "", kind, timing_type="three_state_enable")


@pytest.mark.parametrize("corner", LIBRARY)
def test_enable_points_are_one_on_the_grid_and_one_between(corner):
    table = enable_table(corner, "cell_rise")
    pad = kit.read_header(committed(corner)).pins["PAD"].capacitance

    def place(axis, value):
        if any(abs(value - point) < 1e-9 for point in axis):
            return "on"
        return "between" if axis[0] < value < axis[-1] else "outside"

    places = sorted({place(table.index_1, slew) + place(table.index_2, outside + pad)
                     for slew, outside in ENABLE_POINTS[corner]})
    assert places == ["betweenbetween", "onon"], places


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


@pytest.mark.parametrize("kind", arcs.KINDS)
@pytest.mark.parametrize("corner, slew, outside",
                         [(corner, *point) for corner, points in ENABLE_POINTS.items() for point in points])
def test_enable_table_agrees_with_ngspice_at_outside_load(own_runs, kind, corner, slew, outside):
    index = outside + kit.read_header(committed(corner)).pins["PAD"].capacitance
    value = tables.interpolate(enable_table(corner, kind), slew, index)
    simulated = own_runs[corner]["enable"][(slew, outside)][kind]
    assert within(value, simulated), (f"{corner} enable {kind} at {slew} ns, index {index:.5f} pF: table {value}, "
                                      f"ngspice {simulated}")


def test_bound_just_past_fails():
    assert within(1.049, 1.0)
    assert not within(1.051, 1.0)
    assert within(0.951, 1.0)
    assert not within(0.949, 1.0)
    assert within(0.0119, 0.010)
    assert not within(0.0121, 0.010)
