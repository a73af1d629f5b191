from pathlib import Path

import pytest

from knownpad import arcs, kit, tables

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lib" / "knownpad__top_gpiov2_tt_25.lib"

# the points where the sign-off arcs check placed the whole index_2 outside PAD, one on the grid
# and one between points, given as table slew and outside load (index_2 less the capacitance of PAD)
POINTS = [(0.02, 8.75), (0.21, 16.25)]
BOUND_PCT = 5.0
BOUND_NS = 0.002


def within(table_ns, simulated_ns):
    return abs(table_ns - simulated_ns) <= max(BOUND_PCT / 100.0 * abs(simulated_ns), BOUND_NS)


@pytest.fixture(scope="module")
def resimulated(own_runs):
    return own_runs["points"]


@pytest.mark.parametrize("kind", arcs.KINDS)
@pytest.mark.parametrize("slew, outside", POINTS)
def test_table_agrees_with_ngspice_at_outside_load(resimulated, kind, slew, outside):
    table = kit.kit_table(COMMITTED, "PAD", "OUT", "", kind)
    index = outside + kit.read_header(COMMITTED).pins["PAD"].capacitance
    value = tables.interpolate(table, slew, index)
    simulated = resimulated[(slew, outside)][kind]
    assert within(value, simulated), f"{kind} at {slew} ns, index {index:.5f} pF: table {value}, ngspice {simulated}"


def test_bound_just_past_fails():
    assert within(1.049, 1.0)
    assert not within(1.051, 1.0)
    assert within(0.951, 1.0)
    assert not within(0.949, 1.0)
    assert within(0.0119, 0.010)
    assert not within(0.0121, 0.010)
