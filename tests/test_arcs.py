from types import SimpleNamespace

import numpy
import pytest

from knownpad import arcs, flow, ngspice, tables
from knownpad.arcs import ArcError, Grid, Point

HEADER = SimpleNamespace(
    input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
    output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
    slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
    slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0)

# half of 5 % or 2 ps, as characterise uses them
BOUND_PCT = 5.0
BOUND_NS = 0.002

SLEWS = [0.1, 1.0, 2.0]
LOADS = [1.0, 5.0, 20.0]

# bilinear laws a + b s + c C + d s C, with fall_transition small enough for the 1 ps floor to govern
LAWS = {
    "cell_rise": (1.2, 0.3, 0.05, 0.004),
    "cell_fall": (2.1, 0.25, 0.07, 0.006),
    "rise_transition": (0.5, 0.1, 0.1, 0.002),
    "fall_transition": (0.02, 0.001, 0.0002, 0.00003),
}


class Rails:
    """Stand-in for the bench: OUT swings 0 to 1.8 V, PAD 0 to 3.3 V."""

    levels = {"OUT": (0.0, 1.8), "PAD": (0.0, 3.3)}

    def __init__(self, header):
        self.header = header

    def rail(self, pin, level=1):
        return self.levels[pin][level]

    def swing(self, pin):
        return self.rail(pin, 1) - self.rail(pin, 0)


def law(kind, slew, load):
    a, b, c, d = LAWS[kind]
    return a + b * slew + c * load + d * slew * load


def exact(points):
    return {point: {kind: law(kind, point.slew_ns, point.load_pf) for kind in arcs.KINDS} for point in points}


@pytest.fixture
def grid():
    return Grid(SLEWS, LOADS, exact([Point(s, c) for s in SLEWS for c in LOADS]))


def missed(value, share):
    """A measured value below the estimate whose miss is share times the half bound."""
    relative = 0.5 * BOUND_PCT / 100.0
    floor = 0.5 * BOUND_NS
    if relative * value > 2 * floor:
        return value / (1 + share * relative)
    assert relative * value < floor
    return value - share * floor


# refinements

def test_bilinear_table_needs_no_points(grid):
    probes = [Point(s, c) for s in arcs.midpoints(SLEWS) for c in LOADS]
    probes += [Point(s, c) for s in SLEWS for c in arcs.midpoints(LOADS)]
    assert arcs.refinements(grid, exact(probes), BOUND_PCT, BOUND_NS) == ([], [])


@pytest.mark.parametrize("kind", ["cell_rise", "fall_transition"])
@pytest.mark.parametrize("share, added", [(1.01, True), (0.99, False)])
def test_slew_probe_miss(grid, kind, share, added):
    point = Point(0.55, 5.0)
    probes = exact([point])
    probes[point][kind] = missed(probes[point][kind], share)
    assert arcs.refinements(grid, probes, BOUND_PCT, BOUND_NS) == ([0.55] if added else [], [])


@pytest.mark.parametrize("kind", ["cell_fall", "fall_transition"])
@pytest.mark.parametrize("share, added", [(1.01, True), (0.99, False)])
def test_load_probe_miss(grid, kind, share, added):
    point = Point(1.0, 12.5)
    probes = exact([point])
    probes[point][kind] = missed(probes[point][kind], share)
    assert arcs.refinements(grid, probes, BOUND_PCT, BOUND_NS) == ([], [12.5] if added else [])


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("over", ["slew", "load"])
def test_unequal_misses_pick_axis(grid, over, reverse):
    slew_probe, load_probe = Point(1.5, 20.0), Point(0.1, 3.0)
    probes = exact([load_probe, slew_probe] if reverse else [slew_probe, load_probe])
    shares = {"slew": 0.9, "load": 0.9}
    shares[over] = 1.5
    probes[slew_probe]["rise_transition"] = missed(probes[slew_probe]["rise_transition"], shares["slew"])
    probes[load_probe]["cell_rise"] = missed(probes[load_probe]["cell_rise"], shares["load"])

    expected = ([1.5], []) if over == "slew" else ([], [3.0])
    assert arcs.refinements(grid, probes, BOUND_PCT, BOUND_NS) == expected


# a grid of slew alone, as the disable's

DISABLE_KINDS = ("cell_rise", "cell_fall")


def curve_grid(values):
    return Grid(SLEWS, [0.0], {Point(s, 0.0): {"cell_rise": v, "cell_fall": 2 * v} for s, v in zip(SLEWS, values)})


@pytest.mark.parametrize("share, added", [(1.01, True), (0.99, False)])
def test_slew_alone_probe_miss(share, added):
    grid = curve_grid([1.2, 1.5, 2.1])
    # 1.5 is the middle of the last interval, where the line gives 1.8 and 3.6
    estimate = 1.8
    value = missed(estimate, share)
    probes = {Point(1.5, 0.0): {"cell_rise": value, "cell_fall": 3.6}}
    assert arcs.refinements(grid, probes, BOUND_PCT, BOUND_NS, DISABLE_KINDS) == ([1.5] if added else [], [])


def test_slew_alone_estimate_off_the_grid():
    grid = curve_grid([1.2, 1.5, 2.1])
    assert grid.estimate("cell_rise", Point(0.4, 0.0)) == pytest.approx(1.2 + 0.3 * (1.5 - 1.2) / 0.9, rel=1e-12)
    assert grid.estimate("cell_fall", Point(1.75, 0.0)) == pytest.approx(2 * (1.5 + 0.75 * 0.6), rel=1e-12)
    assert isinstance(grid.lookup("cell_rise"), tables.Curve)


def test_characterise_slew_alone_adds_only_slews(tmp_path):
    # a bend at 0.55 ns that the seed of 0.1, 1 and 2 ns cannot interpolate; the first probes find it, the
    # second are exact, and the load axis of one point gains nothing
    def measure_points(bench, points, workers, folder):
        return {point: {"cell_rise": 1.0 + 0.1 * point.slew_ns + 0.8 * max(0.0, 0.55 - point.slew_ns),
                        "cell_fall": 2.0} for point in points}

    grid, probes = arcs.characterise(None, SLEWS, [0.0], 1, tmp_path, 2, progress=lambda text: None,
                                     measure_points=measure_points, kinds=DISABLE_KINDS)
    assert grid.slews == [0.1, 0.55, 1.0, 2.0] and grid.loads == [0.0]
    assert set(probes) == {Point(0.325, 0.0), Point(0.775, 0.0), Point(1.5, 0.0)}


# worst probe of each table, as the Liberty report gives it

class Estimates:
    """A grid whose estimate at every point is 2.0 ns."""

    def estimate(self, kind, point):
        return 2.0


FIRST, SECOND = Point(0.2, 1.0), Point(0.7, 5.0)


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_probe_errors_pick_the_worst(order):
    # 2.0 ns against 2.1 ns misses by 4.762 %, against 1.95 ns by 2.564 %
    measured = {FIRST: {"cell_rise": 2.1, "cell_fall": 1.95}, SECOND: {"cell_rise": 1.95, "cell_fall": 2.1}}
    probes = {point: measured[point] for point in order}
    worst = flow.probe_errors(Estimates(), probes, ("cell_rise", "cell_fall"))
    assert worst["cell_rise"] == (pytest.approx(0.1 / 2.1 * 100.0), pytest.approx(100.0), FIRST)
    assert worst["cell_fall"] == (pytest.approx(0.1 / 2.1 * 100.0), pytest.approx(100.0), SECOND)


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_probe_errors_tie(order):
    # cell_rise ties in percent and ps, so the larger slew and load win; in cell_fall only the percent ties
    # (2.0 against 2.5 and 4.0 against 5.0), so the larger miss in ps wins
    estimates = SimpleNamespace(estimate=lambda kind, point: 4.0 if kind == "cell_fall" and point == SECOND else 2.0)
    measured = {FIRST: {"cell_rise": 2.5, "cell_fall": 2.5}, SECOND: {"cell_rise": 2.5, "cell_fall": 5.0}}
    probes = {point: measured[point] for point in order}
    worst = flow.probe_errors(estimates, probes, ("cell_rise", "cell_fall"))
    assert worst["cell_rise"] == (pytest.approx(20.0), pytest.approx(500.0), SECOND)
    assert worst["cell_fall"] == (pytest.approx(20.0), pytest.approx(1000.0), SECOND)

    swapped = {FIRST: {"cell_rise": 2.5, "cell_fall": 5.0}, SECOND: {"cell_rise": 2.5, "cell_fall": 2.5}}
    estimates = SimpleNamespace(estimate=lambda kind, point: 4.0 if kind == "cell_fall" and point == FIRST else 2.0)
    worst = flow.probe_errors(estimates, {point: swapped[point] for point in order}, ("cell_fall",))
    assert worst["cell_fall"] == (pytest.approx(20.0), pytest.approx(1000.0), FIRST)


@pytest.mark.parametrize("values", [{"cell_rise": 2.0}, {"cell_rise": 2.0, "cell_fall": 0.0},
                                    {"cell_rise": 2.0, "cell_fall": float("nan")}])
def test_probe_errors_refuse_a_missing_value(values):
    with pytest.raises(ArcError, match="probe s0.2_c1 has no positive cell_fall"):
        flow.probe_errors(Estimates(), {FIRST: values}, ("cell_rise", "cell_fall"))
    with pytest.raises(ArcError, match="no probes of cell_rise"):
        flow.probe_errors(Estimates(), {}, ("cell_rise",))


# interpolation of a grid

def test_lookup_is_indexed_slew_by_load():
    values = {Point(s, c): {kind: 10 * i + j for kind in arcs.KINDS}
              for i, s in enumerate(SLEWS) for j, c in enumerate(LOADS)}
    table = Grid(SLEWS, LOADS, values).lookup("cell_rise")
    assert table.index_1.tolist() == SLEWS
    assert table.index_2.tolist() == LOADS
    assert table.values.tolist() == [[0, 1, 2], [10, 11, 12], [20, 21, 22]]


@pytest.fixture
def corners_differ():
    rows = [[0.8, 1.3, 1.9], [1.1, 2.1, 2.9], [1.6, 3.3, 4.7]]
    values = {Point(s, c): {kind: rows[i][j] for kind in arcs.KINDS}
              for i, s in enumerate(SLEWS) for j, c in enumerate(LOADS)}
    return Grid(SLEWS, LOADS, values).lookup("cell_fall")


def test_interpolate_in_last_interval(corners_differ):
    # slew 1.7 is 0.7 of the way from 1 to 2 ns, load 14 is 0.6 of the way from 5 to 20 pF:
    # 0.3 * 0.4 * 2.1 + 0.3 * 0.6 * 2.9 + 0.7 * 0.4 * 3.3 + 0.7 * 0.6 * 4.7 = 3.672
    assert tables.interpolate(corners_differ, 1.7, 14.0) == pytest.approx(3.672, rel=1e-12)


def test_interpolate_in_first_interval(corners_differ):
    # 0.5 of the way from 0.1 to 1 ns, 0.25 of the way from 1 to 5 pF:
    # 0.5 * 0.75 * 0.8 + 0.5 * 0.25 * 1.3 + 0.5 * 0.75 * 1.1 + 0.5 * 0.25 * 2.1 = 1.1375
    assert tables.interpolate(corners_differ, 0.55, 2.0) == pytest.approx(1.1375, rel=1e-12)


def test_interpolate_at_far_corner(corners_differ):
    assert tables.interpolate(corners_differ, 2.0, 20.0) == pytest.approx(4.7, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(2.01, 5.0), (0.05, 5.0), (1.0, 20.5), (1.0, 0.5)])
def test_interpolate_outside_fails(corners_differ, slew, load):
    with pytest.raises(tables.TableError, match="outside the table"):
        tables.interpolate(corners_differ, slew, load)


# timing of a point

def test_ramp_is_slew_over_share():
    assert arcs.ramp_ns(0.3, HEADER) == pytest.approx(0.5, rel=1e-12)
    assert arcs.ramp_ns(1.5, HEADER) == pytest.approx(2.5, rel=1e-12)


def test_timing_of_point():
    entry = arcs.timing(Point(0.3, 2.0), HEADER)
    assert float(entry["ramp_ns"]) == pytest.approx(0.5, rel=1e-6)
    assert float(entry["width_ns"]) == pytest.approx(8.9, rel=1e-6)
    assert entry["fall_start"] == pytest.approx(10.4, rel=1e-12)
    assert entry["stop"] == pytest.approx(19.8, rel=1e-12)


# measurement on a raw file

POINT = Point(0.3, 2.0)

# OUT ramps in 0.5 ns and falls from fall_start (10.4 ns), PAD rises in 1 ns and falls in 0.8 ns
OUT_EDGES = "0 0 1n 0 1.5n 1.8 10.4n 1.8 10.9n 0"
PAD_EDGES = "0 0 1.6n 0 2.6n {high} 11n {high} 11.8n 0"
EXPECTED = {
    "cell_rise": 2.1 - 1.25,
    "rise_transition": 2.4 - 1.8,
    "cell_fall": 11.4 - 10.65,
    "fall_transition": 11.64 - 11.16,
}


def edges_raw(folder, pad_high):
    deck = "\n".join([
        "OUT and PAD edges of one arc point",
        f"VOUT out 0 PWL({OUT_EDGES})",
        f"VPAD pad 0 PWL({PAD_EDGES.format(high=pad_high)})",
        ".control",
        "set num_threads=1",
        "tran 10p 19.8n",
        "write edges.raw v(out) v(pad)",
        ".endc",
        ".end",
        ""])
    [path] = ngspice.run(ngspice.Job("edges", folder, deck, ["edges.raw"]))
    return path


def test_measure_point_edges(tmp_path):
    path = edges_raw(tmp_path / "settled", 3.3)
    values = arcs.measure_point(path, POINT, Rails(HEADER))
    assert set(values) == set(EXPECTED)
    for kind, value in EXPECTED.items():
        assert values[kind] == pytest.approx(value, abs=1e-6), kind


def test_unsettled_pad_fails(tmp_path):
    path = edges_raw(tmp_path / "unsettled", 3.0)
    with pytest.raises(ArcError, match="before the falling edge"):
        arcs.measure_point(path, POINT, Rails(HEADER))


# settling limit, 2 % of the 3.3 V swing

LIMIT_V = 0.02 * 3.3


def settling_waves(start, high, end):
    """OUT_EDGES and PAD_EDGES on a 1 ps grid, PAD starting at start, high at high and ending at end."""
    time = numpy.linspace(0.0, 19.8, 19801)
    vin = numpy.interp(time, [0.0, 1.0, 1.5, 10.4, 10.9, 19.8], [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    vout = numpy.interp(time, [0.0, 1.6, 2.6, 11.0, 11.8, 19.8], [start, start, high, high, end, end])
    return time, vin, vout


@pytest.mark.parametrize("place, label", [(0, "before the rising edge"), (1, "before the falling edge"),
                                          (2, "at the end")])
@pytest.mark.parametrize("sign", [1, -1])
def test_settling_limit(place, label, sign):
    found = arcs.levels(Rails(HEADER))
    rails = [0.0, 3.3, 0.0]

    inside = list(rails)
    inside[place] += sign * (LIMIT_V - 0.001)
    values = arcs.measure_waves(*settling_waves(*inside), 10.4, found)
    assert set(values) == set(EXPECTED)

    past = list(rails)
    past[place] += sign * (LIMIT_V + 0.001)
    with pytest.raises(ArcError, match=f"{label}, not settled"):
        arcs.measure_waves(*settling_waves(*past), 10.4, found)
