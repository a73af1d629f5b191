from pathlib import Path

import numpy
import pytest

from knownpad import arcs, bench, corners, flow, kit, measure, pad_in, tables
from knownpad.arcs import ArcError, Grid, Point
from test_kit_gate import held
from test_library import LIBRARY, committed
from test_resimulate import within

ROOT = Path(__file__).resolve().parents[1]

# by corner, the PAD to IN points simulated again in the corner's own session, as (PAD slew, load on IN): one
# in the last interval of both axes and one in an inner cell, at shares of their intervals that the
# characterisation never simulated, and one grid point. A corner whose file leaves the arc out has none, and
# its row stands in signoff/pending
PAD_IN_POINTS = {
    "tt:25": [(18.0, 0.8), (1.1, 0.23), (1.5, 0.5)],
    "ss:125": [(18.0, 0.8), (1.1, 0.23), (1.5, 0.5)],
}


def table(corner, kind):
    return kit.kit_table(committed(corner), "IN", "PAD", "", kind)


@pytest.mark.parametrize("corner", LIBRARY)
def test_every_pad_to_in_of_the_library_is_simulated_again_or_listed(corner):
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = any(row.startswith(f"arc:PAD-IN/{corner.split(':')[0]} ") for row in rows)
    if held(committed(corner), "PAD-IN"):
        assert PAD_IN_POINTS.get(corner) and not listed
    else:
        assert not PAD_IN_POINTS.get(corner) and listed


def place(axis, value):
    if any(abs(value - point) < 1e-9 for point in axis):
        return "on"
    if axis[-2] < value < axis[-1]:
        return "last"
    return "between" if axis[0] < value < axis[-1] else "outside"


@pytest.mark.parametrize("corner", [corner for corner, points in PAD_IN_POINTS.items() if points])
def test_points_are_off_the_grid_in_the_last_interval_and_one_on_it(corner):
    found = table(corner, "cell_rise")
    places = sorted(place(found.index_1, slew) + " " + place(found.index_2, load)
                    for slew, load in PAD_IN_POINTS[corner])
    assert places == ["between between", "last last", "on on"], places


@pytest.mark.parametrize("corner", [corner for corner, points in PAD_IN_POINTS.items() if points])
def test_points_are_not_midpoints(corner):
    # the refinement rounds simulated the midpoint of every interval, so a point there was seen
    found = table(corner, "cell_rise")
    for slew, load in PAD_IN_POINTS[corner]:
        for axis, value in ((found.index_1, slew), (found.index_2, load)):
            if place(axis, value) != "on":
                assert not any(abs(value - 0.5 * (low + high)) < 1e-6 for low, high in zip(axis, axis[1:]))


@pytest.mark.parametrize("kind", pad_in.KINDS)
@pytest.mark.parametrize("corner, slew, load",
                         [(corner, *point) for corner, points in PAD_IN_POINTS.items() for point in points])
def test_pad_in_table_agrees_with_ngspice(own_runs, kind, corner, slew, load):
    value = tables.interpolate(table(corner, kind), slew, load)
    simulated = own_runs[corner]["pad_in"][(slew, load)][kind]
    assert within(value, simulated), (f"{corner} PAD to IN {kind} at {slew} ns, {load} pF on IN: table "
                                      f"{value:.5f} ns, ngspice {simulated:.5f} ns")


# thresholds, crossings and the pick of the worst unseen point

def tt_bench():
    corner = corners.parse_corners("tt:25")[0]
    return bench.Bench(corner, kit.read_header(corners.header_file(corner)), Path("unused.spice"), "extracted")


def test_thresholds_come_from_the_kit_header_and_each_pins_rails():
    found = arcs.levels(tt_bench(), related="PAD", pin="IN")

    # PAD swings over VDDIO (3.3 V) and IN over VCCHIB (1.8 V) at tt, both at the header's 50 %, 20 % and 80 %
    assert found["in"] == pytest.approx(1.65, abs=1e-9)
    assert found["out"] == pytest.approx(0.9, abs=1e-9)
    assert (found["slew_low"], found["slew_high"]) == pytest.approx((0.36, 1.44), abs=1e-9)


LEVELS = {"in": 1.65, "out": 0.9, "slew_low": 0.36, "slew_high": 1.44, "low": 0.0, "high": 1.8, "swing": 1.8}
FALL_START = 20.0


def waves(in_high=1.8):
    """PAD ramps 0 to 3.3 V from 1 to 6 ns and back from 20 to 25 ns; IN rises from 3.95 to 4.35 ns and falls
    from 22.51 to 23.01 ns, sampled every 0.1 ns so that no threshold lies on a sample."""
    time = numpy.round(numpy.arange(0.0, 30.0001, 0.1), 6)
    pad = numpy.interp(time, [0, 1, 6, 20, 25, 30], [0, 0, 3.3, 3.3, 0, 0])
    in_ = numpy.interp(time, [0, 3.95, 4.35, 22.51, 23.01, 30], [0, 0, in_high, in_high, 0, 0])
    return time, pad, in_


def test_crossing_on_each_edge_between_samples():
    time, pad, in_ = waves()
    values = arcs.measure_waves(time, pad, in_, FALL_START, LEVELS, "IN")

    # PAD crosses 1.65 V at 3.5 and 22.5 ns, IN crosses 0.9 V at 4.15 and 22.76 ns
    assert values["cell_rise"] == pytest.approx(4.15 - 3.5, abs=1e-9)
    assert values["cell_fall"] == pytest.approx(22.76 - 22.5, abs=1e-9)
    assert values["rise_transition"] == pytest.approx(0.6 * 0.4, abs=1e-9)
    assert values["fall_transition"] == pytest.approx(0.6 * 0.5, abs=1e-9)


def test_in_that_never_crosses_fails():
    # IN reaches only 0.8 V, under its 0.9 V threshold, and is not settled at its rail either
    time, pad, in_ = waves(in_high=0.8)
    with pytest.raises(ArcError):
        arcs.measure_waves(time, pad, in_, FALL_START, LEVELS, "IN")


def test_ramp_that_never_crosses_fails():
    time, _, in_ = waves()
    flat = numpy.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        arcs.measure_waves(time, flat, in_, FALL_START, LEVELS, "IN")


def test_settle_limit_just_inside_and_just_past():
    # IN must be within 2 % of its swing (36 mV) of its rail before each edge
    time, pad, in_ = waves()
    arcs.measure_waves(time, pad, in_ + 0.0359, FALL_START, LEVELS, "IN")
    with pytest.raises(ArcError, match="not settled"):
        arcs.measure_waves(time, pad, in_ + 0.0361, FALL_START, LEVELS, "IN")


# a table whose corners all differ: delay = 1 + 0.1 slew + 2 load + 0.05 slew load
GRID = Grid([0.1, 1.0, 10.0], [0.1, 1.0], {
    Point(slew, load): {kind: 1.0 + 0.1 * slew + 2.0 * load + 0.05 * slew * load for kind in pad_in.KINDS}
    for slew in (0.1, 1.0, 10.0) for load in (0.1, 1.0)})


def measured(errors):
    """Simulated values at unseen points that the bilinear grid misses by the given errors (ns)."""
    found = {}
    for point, error in errors.items():
        exact = {kind: GRID.estimate(kind, point) for kind in pad_in.KINDS}
        found[point] = {kind: value - error for kind, value in exact.items()}
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_worst_unseen_point_is_picked_in_either_order(order):
    small, large = Point(0.4, 0.7), Point(4.0, 0.4)
    errors = dict(list({small: 0.01, large: 0.2}.items())[::order])
    worst = pad_in.worst_unseen(GRID, measured(errors))
    for kind in pad_in.KINDS:
        share, error, point = worst[kind]
        assert point == large
        assert error == pytest.approx(0.2, abs=1e-9)
        expected = GRID.estimate(kind, large) - 0.2
        assert share == pytest.approx(0.2 / (0.05 * expected), rel=1e-9)


def test_worst_unseen_is_a_share_of_the_larger_bound():
    # 2 ps is the larger bound under a 40 ps value, so a 1 ps miss there is half of it
    tiny = Grid([0.1, 1.0], [0.1, 1.0], {Point(s, c): {kind: 0.01 for kind in pad_in.KINDS}
                                          for s in (0.1, 1.0) for c in (0.1, 1.0)})
    worst = pad_in.worst_unseen(tiny, {Point(0.4, 0.4): {kind: 0.011 for kind in pad_in.KINDS}})
    assert worst["cell_rise"][0] == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("share, misses", [(0.999, False), (1.001, True)])
def test_unseen_limit_just_inside_and_just_past(share, misses):
    value = GRID.estimate("cell_rise", Point(4.0, 0.4))
    error = share * 0.05 * value / (1 - 0.05 * share)
    worst = pad_in.worst_unseen(GRID, measured({Point(4.0, 0.4): -error}))
    assert bool(pad_in.unseen_misses(worst)) == misses


def test_no_unseen_points_fails():
    with pytest.raises(ArcError):
        pad_in.worst_unseen(GRID, {})


def test_unseen_points_lie_in_every_cell_and_off_the_midpoints():
    points = pad_in.unseen_points([0.1, 1.0, 10.0], [0.1, 1.0])
    assert points == [Point(0.4, 0.7), Point(4.0, 0.7)]


# decks

def test_timing_of_a_slow_and_a_fast_point():
    header = tt_bench().header
    slow = pad_in.timing(Point(25.0, 1.4), header)
    assert float(slow["ramp_ns"]) == pytest.approx(25.0 / 0.6, rel=1e-5)
    assert float(slow["width_ns"]) == pytest.approx(4.0 + 2.0 * 1.4, rel=1e-6)
    assert float(slow["step_ns"]) == pytest.approx(0.01 * 25.0 / 0.6, rel=1e-3)
    assert slow["fall_start"] == pytest.approx(1.0 + 25.0 / 0.6 + 6.8, rel=1e-12)
    assert slow["option"] == "trtol=0.5"

    # a ramp just under the largest step of 0.1 ns takes the fine step at the default tolerance, one just over it
    # the largest step at the tightened tolerance
    for slew, step, option in ((0.02, 0.01, "trtol=7"), (0.0599, 0.01, "trtol=7"), (0.0601, 0.1, "trtol=0.5")):
        values = pad_in.timing(Point(slew, 0.01), header)
        assert float(values["ramp_ns"]) == pytest.approx(slew / 0.6, rel=1e-5)
        assert (float(values["step_ns"]), values["option"]) == (pytest.approx(step, rel=1e-9), option)


def test_each_point_sets_its_own_tolerance_before_its_run():
    header = tt_bench().header
    entries = [pad_in.entry(Point(slew, 0.5), header) for slew in (0.02, 25.0, 0.02)]
    control = pad_in.render(tt_bench(), entries).split(".control", 1)[1]
    runs = [line for line in control.splitlines() if line.startswith(("option ", "tran "))]
    assert runs == ["option trtol=7", "tran 0.01n 11.0667n", "option trtol=0.5", "tran 0.4167n 94.3333n",
                    "option trtol=7", "tran 0.01n 11.0667n"]


def test_own_session_drives_pad_with_the_driver_off():
    corner = corners.parse_corners("tt:25")[0]
    job, _ = flow.own_job(corner, flow.OwnRequest(pad_in=(Point(25.0, 1.4),)), ROOT / "build",
                          ROOT / "signoff" / "knownpad.toml", ROOT / "build" / "unused")
    control = job.deck[job.deck.index(".control"):]
    section = control[control.index("* PAD to IN points"):]
    assert "alter RPULL 0.001" in section
    assert "alter @VOE_N[pwl] = [ 0 1.8 1 1.8 ]" in section and "alter RHOLD 1e+15" in section
    # the ramp of 41.67 ns rises from 1 ns, holds 6.8 ns and falls; the run holds both edges and their widths
    assert "alter @VPULL[pwl] = [ 0n 0 1n 0 42.6667n 3.3 49.4667n 3.3 91.1334n 0 ]" in section
    assert f"alter CIN 1.4p\noption {pad_in.OPTION}\ntran 0.4167n 97.9333n\n" in section
    assert "write PAD_IN_s25_c1.4.raw v(PAD) v(IN)" in section
    assert job.expect == ["PAD_IN_s25_c1.4.raw"]


# the step check

def step_found(project_shift):
    """Fine values of 1 ns and 0.1 ns at every point of the step check, the project's shifted by the given ns
    at (point, kind)."""
    found = {}
    for point, _ in pad_in.STEP_CHECK:
        fine = {kind: 1.0 if kind.startswith("cell") else 0.1 for kind in pad_in.KINDS}
        project = {kind: value + project_shift.get((point, kind), 0.0) for kind, value in fine.items()}
        found[point] = {"project": project, "fine": fine}
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_difference_is_picked_in_either_order(order):
    fast, slow = pad_in.STEP_CHECK[0][0], pad_in.STEP_CHECK[2][0]
    shifts = dict(list({(fast, "cell_rise"): 0.01, (slow, "fall_transition"): -0.003}.items())[::order])
    rows = pad_in.step_rows(step_found(shifts))
    if order < 0:
        rows.reverse()
    point, _, kind, project, fine, share = pad_in.worst_step(rows)

    # 10 ps is 0.2 of 5 % of 1 ns, while 3 ps is 0.6 of 5 % of a 0.1 ns transition
    assert (point, kind) == (slow, "fall_transition")
    assert share == pytest.approx(0.6, rel=1e-9)
    assert (project, fine) == pytest.approx((0.097, 0.1), rel=1e-12)


def test_step_report_names_the_run_and_the_worst():
    fast = pad_in.STEP_CHECK[0][0]
    rows = pad_in.step_rows(step_found({(fast, "rise_transition"): 0.0025}))
    text = pad_in.step_report(rows, corners.parse_corners("tt:25")[0], "python -m knownpad.pad_in x.md")
    assert "Made by `python -m knownpad.pad_in x.md`" in text
    assert text.rstrip().endswith("The largest difference is 0.50 of the bound (rise_transition at 0.02 ns and "
                                  "0.01 pF).")


def test_no_step_rows_fails():
    with pytest.raises(ArcError):
        pad_in.worst_step([])


def test_report_gives_the_worst_unseen_point_of_each_table():
    worst = pad_in.worst_unseen(GRID, measured({Point(0.4, 0.7): 0.001, Point(4.0, 0.7): -0.03}))
    lines = flow.unseen_lines(worst, len(GRID.slews), len(GRID.loads), False, Path("lib/x.lib"), Path("out/x.lib"))
    assert "one point in each of the 2 cells of the grid" in lines[1]
    value = GRID.estimate("cell_fall", Point(4.0, 0.7)) + 0.03
    assert f"| cell_fall | -30.0 | {0.03 / (0.05 * value):.2f} | 4 | 0.7 |" in lines
    assert not any("left out" in line for line in lines)
    missed = flow.unseen_lines(worst, 3, 2, True, Path("lib/x.lib"), Path("out/x.lib"))
    assert missed[-1] == "PAD to IN is left out of lib/x.lib, and the file with every arc is written to out/x.lib."
