from pathlib import Path

import pytest

from knownpad import arcs, bench, kit

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lib" / "knownpad__top_gpiov2_tt_25.lib"
NETLIST = ROOT / "build" / "netlist" / "sky130_fd_io__top_gpiov2.extracted.spice"

# the points where the sign-off arcs check placed the whole index_2 outside PAD: one on the grid
# and one between points, given here as the table's slew and index_2
POINTS = [(0.02, 10.7121), (0.21, 18.2121)]
BOUND_PCT = 5.0
BOUND_NS = 0.002


def within(table_ns, simulated_ns):
    return abs(table_ns - simulated_ns) <= max(BOUND_PCT / 100.0 * abs(simulated_ns), BOUND_NS)


@pytest.fixture(scope="module")
def resimulated(tmp_path_factory):
    corner = kit.parse_corners("tt:25")[0]
    pad = kit.read_header(COMMITTED).pins["PAD"].capacitance
    pad_bench = bench.Bench.load(corner, NETLIST, "extracted")
    points = {arcs.Point(slew, round(index - pad, 6)): (slew, index) for slew, index in POINTS}
    values = arcs.simulate(pad_bench, list(points), 2, tmp_path_factory.mktemp("resimulate"))
    return {points[point]: measured for point, measured in values.items()}


@pytest.mark.parametrize("kind", arcs.KINDS)
@pytest.mark.parametrize("slew, index", POINTS)
def test_table_agrees_with_ngspice_at_outside_load(resimulated, kind, slew, index):
    table = kit.kit_table(COMMITTED, "PAD", "OUT", "", kind)
    value = kit.interpolate(table, slew, index)
    simulated = resimulated[(slew, index)][kind]
    assert within(value, simulated), f"{kind} at {slew} ns, index {index} pF: table {value}, ngspice {simulated}"


def test_bound_just_past_fails():
    assert within(1.049, 1.0)
    assert not within(1.051, 1.0)
    assert within(0.951, 1.0)
    assert not within(0.949, 1.0)
    assert within(0.0119, 0.010)
    assert not within(0.0121, 0.010)
