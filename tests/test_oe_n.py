import re
from types import SimpleNamespace

import numpy
import pytest

from knownpad import bench, oe_n
from knownpad.arcs import ArcError, Point
from knownpad.raw import RawError

HEADER = SimpleNamespace(
    input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
    output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
    slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
    slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0, zstate_leak_threshold_pct=0.1)
# the share of the on current at which the disable ends, as the header gives it
SHARE = 0.001

SLEWS = [0.02, 0.4, 1.5]
LOADS = [0.01, 50.0]

# the current_off waveforms: held at the on value, falling over 1 ns just after the edge
EDGE_NS = 2.0
START_NS = EDGE_NS - 0.5
FALL_NS = (EDGE_NS + 0.2, EDGE_NS + 1.2)
RISE_NS = EDGE_NS + 4.0
END_NS = EDGE_NS + 8.0


class Bench:
    """Stand-in for the bench: OE_N and OUT swing 0 to 1.8 V, PAD 0 to 3.3 V."""

    header = HEADER
    levels = {"OE_N": (0.0, 1.8), "OUT": (0.0, 1.8), "PAD": (0.0, 3.3)}

    def rail(self, pin, level=1):
        return self.levels[pin][level]

    def swing(self, pin):
        return self.rail(pin, 1) - self.rail(pin, 0)


def pwl_pairs(text):
    values = [float(item.removesuffix("n")) for item in text.split()]
    return list(zip(values[0::2], values[1::2]))


def increasing(pairs):
    times = [time for time, _ in pairs]
    return all(later > earlier for earlier, later in zip(times, times[1:]))


def ramps(pairs):
    return [(start, end) for (start, before), (end, after) in zip(pairs, pairs[1:]) if before != after]


def level_at(pairs, time):
    times, values = zip(*pairs)
    return float(numpy.interp(time, times, values))


def write_raw(path, waves):
    """An ASCII ngspice raw file; waves maps each name to its type and values, time in seconds first."""
    names = list(waves)
    points = len(waves[names[0]][1])
    lines = ["Title: oe_n", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{waves[name][0]}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{float(waves[names[0]][1][point])!r}")
        lines += [f"\t{float(waves[name][1][point])!r}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def sampled(knots, stop, step=0.05):
    """A piecewise linear wave over a uniform grid that also holds every knot."""
    times, values = zip(*knots)
    time = numpy.union1d(numpy.arange(int(round(stop / step)) + 1) * step, times)
    return time, numpy.interp(time, times, values)


def current_wave(on, floor=0.0, peak=None):
    """The current over a 10 ps grid, with an optional late rise."""
    knots = [(0.0, 1.0), (FALL_NS[0], 1.0), (FALL_NS[1], floor), (RISE_NS, floor)]
    if peak is not None:
        knots.append((RISE_NS + 0.01, peak))
    knots.append((END_NS, knots[-1][1]))
    time, share = sampled(knots, END_NS, step=0.01)
    return time, share * on


def current_off(time, current):
    return oe_n.current_off(time, current, EDGE_NS, START_NS, "bench.raw", "from a driven 0", SHARE)


def fall_delay(floor):
    return FALL_NS[0] - EDGE_NS + (FALL_NS[1] - FALL_NS[0]) * (1 - SHARE) / (1 - floor)


def test_share_is_the_header_percentage():
    assert oe_n.off_share(HEADER) == pytest.approx(SHARE, rel=1e-12)


# current_off

def test_crossing_between_unequal_samples():
    time = numpy.array([0.0, 1.0, 2.6, 3.3, 4.1, 5.0])
    current = -2e-3 * numpy.array([1.0, 1.0, 1.0, 0.4, 0.02, 0.0])

    # the share crosses in the drop from 2 % to 0 over the 0.9 ns from 4.1 ns
    expected = 1.6 + 0.9 * (0.02 - SHARE) / 0.02
    measured = oe_n.current_off(time, current, 2.5, 1.5, "bench.raw", "edge", SHARE)
    assert measured == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("floor", [1.0, 1.01 * SHARE])
def test_current_that_stays_on_fails(floor):
    with pytest.raises(ArcError, match=f"never falls to {SHARE:.3g} of its on value"):
        current_off(*current_wave(-3e-3, floor=floor))


def test_current_just_under_share_passes():
    floor = 0.99 * SHARE
    assert current_off(*current_wave(-3e-3, floor=floor)) == pytest.approx(fall_delay(floor), rel=1e-9)


@pytest.mark.parametrize("sign", [-1, 1])
def test_weak_on_current_fails(sign):
    limit = oe_n.ON_CURRENT_A * 1e3
    with pytest.raises(ArcError, match=f"on current from a driven 0 is {0.999 * limit:.4g} mA, under {limit:g} mA"):
        current_off(*current_wave(sign * 0.999 * oe_n.ON_CURRENT_A))


@pytest.mark.parametrize("sign", [-1, 1])
def test_on_current_just_over_limit_passes(sign):
    assert current_off(*current_wave(sign * 1.001 * oe_n.ON_CURRENT_A)) == pytest.approx(fall_delay(0.0))


@pytest.mark.parametrize("sign", [-1, 1])
def test_current_rising_again_fails(sign):
    with pytest.raises(ArcError, match=f"rises again to .* of its on value after falling to {SHARE:.3g}"):
        current_off(*current_wave(sign * 3e-3, peak=1.01 * SHARE))


@pytest.mark.parametrize("sign", [-1, 1])
def test_current_rising_below_share_passes(sign):
    assert current_off(*current_wave(sign * 3e-3, peak=0.99 * SHARE)) == pytest.approx(fall_delay(0.0))


@pytest.mark.parametrize("sign", [-1, 1])
def test_current_reversed_past_share_fails(sign):
    with pytest.raises(ArcError, match=r"bench\.raw: the current from a driven 0 changes sign after the edge and "
                                       r"reaches 0\.00101 of its on value \(3 mA\) the other way"):
        current_off(*current_wave(sign * 3e-3, peak=-1.01 * SHARE))


@pytest.mark.parametrize("sign", [-1, 1])
def test_current_reversed_under_share_passes(sign):
    assert current_off(*current_wave(sign * 3e-3, peak=-0.99 * SHARE)) == pytest.approx(fall_delay(0.0))


@pytest.mark.parametrize("sign", [-1, 1])
def test_current_that_falls_through_zero_fails(sign):
    # a signed share would cross the share on the way down and pass this wave
    time, share = sampled([(0.0, 1.0), (FALL_NS[0], 1.0), (FALL_NS[1], -0.5), (END_NS, -0.5)], END_NS, step=0.01)
    with pytest.raises(ArcError, match="changes sign after the edge and reaches 0.5 of its on value"):
        current_off(time, sign * 3e-3 * share)


def test_other_share_moves_the_end():
    time, current = current_wave(-3e-3)
    half = oe_n.current_off(time, current, EDGE_NS, START_NS, "bench.raw", "from a driven 0", 0.5)
    assert half == pytest.approx(FALL_NS[0] - EDGE_NS + 0.5 * (FALL_NS[1] - FALL_NS[0]), rel=1e-9)


# measure_disable

def disable_raw(path, entry, timing, on, after, fall):
    """One disable run: OE_N from the entry, the current at on until after ns past OE_N's 50 % crossing,
    then down to 0 over fall ns."""
    oe_n_knots = pwl_pairs(entry["oe_n"]) + [(timing["stop"], 1.8)]
    [(begin, finish)] = ramps(oe_n_knots)
    edge = 0.5 * (begin + finish)
    current_knots = [(0.0, on), (edge + after, on), (edge + after + fall, 0.0), (timing["stop"], 0.0)]
    time, wave = sampled(oe_n_knots, timing["stop"])
    time = numpy.union1d(time, [knot for knot, _ in current_knots])
    wave = numpy.interp(time, *zip(*oe_n_knots))
    current = numpy.interp(time, *zip(*current_knots))
    return write_raw(path, {"time": ("time", time * 1e-9), "v(OE_N)": ("voltage", wave),
                            "i(VHOLD)": ("current", current)})


@pytest.fixture
def disable_case():
    point = oe_n.disable_point(0.4)
    return point, oe_n.disable_timing(point, HEADER), oe_n.disable_entry(point, HEADER, oe_n.rails(Bench()))


def test_disable_runs_from_raw(tmp_path, disable_case):
    point, timing, entry = disable_case

    # pull-down on at -3 mA, off 0.3 ns after the edge over 0.5 ns; pull-up on at 5 mA, off 0.2 ns after over 1 ns
    paths = [disable_raw(tmp_path / "from0.raw", entry, timing, -3e-3, 0.3, 0.5),
             disable_raw(tmp_path / "from1.raw", entry, timing, 5e-3, 0.2, 1.0)]
    values = oe_n.measure_disable(paths, point, Bench())
    assert values["cell_rise"] == pytest.approx(0.3 + (1 - SHARE) * 0.5, abs=1e-6)
    assert values["cell_fall"] == pytest.approx(0.2 + (1 - SHARE) * 1.0, abs=1e-6)

    swapped = oe_n.measure_disable(paths[::-1], point, Bench())
    assert (swapped["cell_rise"], swapped["cell_fall"]) == pytest.approx((values["cell_fall"], values["cell_rise"]))


def test_disable_names_the_run_that_misses(tmp_path, disable_case):
    point, timing, entry = disable_case
    paths = [disable_raw(tmp_path / "from0.raw", entry, timing, -3e-3, 0.3, 0.5),
             disable_raw(tmp_path / "from1.raw", entry, timing, 0.5e-3, 0.2, 1.0)]
    with pytest.raises(ArcError, match=r"from1\.raw: the on current from a driven 1 is 0\.5 mA"):
        oe_n.measure_disable(paths, point, Bench())


@pytest.mark.parametrize("count", [0, 1, 3])
def test_disable_takes_one_raw_for_each_driven_level(tmp_path, disable_case, count):
    point, timing, entry = disable_case
    paths = [disable_raw(tmp_path / f"run{index}.raw", entry, timing, -3e-3, 0.3, 0.5) for index in range(count)]
    with pytest.raises(ArcError, match=f"takes one raw file for each driven level, 2 in all, not {count}"):
        oe_n.measure_disable(paths, point, Bench())


@pytest.mark.parametrize("missing", ["i(VHOLD)", "v(OE_N)"])
def test_disable_raw_without_a_wave_fails(tmp_path, disable_case, missing):
    point, timing, entry = disable_case
    good = disable_raw(tmp_path / "from0.raw", entry, timing, -3e-3, 0.3, 0.5)
    rename = {"i(VHOLD)": "i(VOTHER)", "v(OE_N)": "v(OUT)"}[missing]
    broken = tmp_path / "from1.raw"
    broken.write_text(good.read_text().replace(f"\t{missing}\t", f"\t{rename}\t"))
    with pytest.raises(RawError, match=re.escape(missing)):
        oe_n.measure_disable([good, broken], point, Bench())


# measure_enable

def enable_raw(path, point, sag=0.0, pad=True):
    """OE_N from enable_timing; PAD rises 0.4 ns after the first enable over 1 ns and falls 0.7 ns after the
    second over 2 ns, sagging by sag volts in the last nanosecond before the second."""
    timing = oe_n.enable_timing(point, HEADER, 1.8, 0.0, 1.8)
    first = timing["start"] + 0.5 * timing["ramp"]
    second = timing["second"] + 0.5 * timing["ramp"]
    oe_n_knots = timing["oe_n"] + [(timing["stop"], 0.0)]
    pad_knots = [(0.0, 0.0), (first + 0.4, 0.0), (first + 1.4, 3.3), (timing["second"] - 1.0, 3.3),
                 (timing["second"], 3.3 - sag), (second + 0.7, 3.3 - sag), (second + 2.7, 0.0),
                 (timing["stop"], 0.0)]
    time, wave = sampled(oe_n_knots, timing["stop"])
    waves = {"time": ("time", time * 1e-9), "v(OE_N)": ("voltage", wave)}
    if pad:
        waves["v(PAD)"] = ("voltage", numpy.interp(time, *zip(*pad_knots)))
    return write_raw(path, waves)


def test_enable_edges_from_raw(tmp_path):
    point = Point(0.4, 5.0)
    values = oe_n.measure_enable(enable_raw(tmp_path / "enable.raw", point), point, Bench())
    expected = {"cell_rise": 0.4 + 0.5, "rise_transition": 0.6 * 1.0,
                "cell_fall": 0.7 + 0.5 * 2.0, "fall_transition": 0.6 * 2.0}
    assert values == pytest.approx(expected, abs=1e-6)


def test_pad_not_settled_before_second_enable_fails(tmp_path):
    point = Point(0.4, 5.0)
    sag = 1.01 * oe_n.arcs.SETTLED * 3.3
    with pytest.raises(ArcError, match=f"PAD is at {3.3 - sag:.3f} V before the enable to 0, not settled at 3.3 V"):
        oe_n.measure_enable(enable_raw(tmp_path / "enable.raw", point, sag=sag), point, Bench())


def test_pad_just_settled_before_second_enable_passes(tmp_path):
    point = Point(0.4, 5.0)
    sag = 0.99 * oe_n.arcs.SETTLED * 3.3
    values = oe_n.measure_enable(enable_raw(tmp_path / "enable.raw", point, sag=sag), point, Bench())
    assert values["cell_rise"] == pytest.approx(0.9, abs=1e-6)


def test_enable_raw_without_pad_fails(tmp_path):
    point = Point(0.4, 5.0)
    with pytest.raises(RawError, match=r"no vector v\(PAD\)"):
        oe_n.measure_enable(enable_raw(tmp_path / "enable.raw", point, pad=False), point, Bench())


# enable_timing and disable_timing

@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("load", LOADS)
def test_enable_timing(slew, load):
    point = Point(slew, load)
    timing = oe_n.enable_timing(point, HEADER, 1.8, 0.0, 1.8)
    entry = oe_n.enable_entry(point, HEADER, oe_n.rails(Bench()))
    assert all(increasing(timing[name]) for name in ("oe_n", "share", "pull_to"))
    assert all(increasing(pwl_pairs(entry[name])) for name in ("oe_n", "pull_share", "pull_to"))

    # enable, disable, enable
    edges = ramps(timing["oe_n"])
    assert [level_at(timing["oe_n"], end) for _, end in edges] == [0.0, 1.8, 0.0]
    assert edges[0][0] == timing["start"] and edges[2][0] == timing["second"]
    assert edges[2][1] < timing["stop"]

    # pull share
    share = timing["share"]
    assert level_at(share, 0.0) == level_at(share, timing["start"]) == level_at(share, timing["second"]) == 1
    assert all(level_at(share, end) == 0 for _, end in edges)

    # pull target
    target = [(time, {"low": 0.0, "high": 1.0}[level]) for time, level in timing["pull_to"]]
    disable = edges[1]
    assert all(level_at(target, time) == 0 for time in numpy.linspace(0, disable[0], 50))
    assert all(level_at(target, time) == 1 for time in numpy.linspace(disable[1], timing["stop"], 50))

    # OUT falls in the gap
    fields = timing["out"].split()
    out_from, out_to = float(fields[0]), float(fields[1])
    out_at, out_edge = float(fields[2].removesuffix("n")), float(fields[3].removesuffix("n"))
    assert (out_from, out_to) == (1.8, 0.0)
    assert disable[1] < out_at and out_at + out_edge < timing["second"]
    assert float(fields[5]) > timing["stop"] * 1e-9


@pytest.mark.parametrize("slew", SLEWS)
def test_disable_timing(slew):
    point = oe_n.disable_point(slew)
    timing = oe_n.disable_timing(point, HEADER)
    entry = oe_n.disable_entry(point, HEADER, oe_n.rails(Bench()))
    wave = pwl_pairs(entry["oe_n"])
    assert increasing(wave)
    assert wave[0][1] == 0.0 and wave[-1][1] == 1.8
    assert timing["start"] + timing["ramp"] + oe_n.HOLD_NS == pytest.approx(timing["stop"])

    # one run for each driven level, OUT held flat through the run
    assert [run["raw"] for run in entry["runs"]] == entry["raws"] == [
        f"disable_{point.name}_cell_rise.raw", f"disable_{point.name}_cell_fall.raw"]
    for run, level in zip(entry["runs"], (0.0, 1.8)):
        fields = run["out"].split()
        assert (float(fields[0]), float(fields[1])) == (level, level)
        assert float(fields[2]) * 1e9 > timing["stop"]


def test_disable_runs_take_gear_and_restore_the_trapezoidal_rule():
    point = oe_n.disable_point(0.02)
    entry = oe_n.disable_entry(point, HEADER, oe_n.rails(Bench()))
    template = bench.environment().from_string('{% import "oe_n.spice.j2" as oe_n %}{{ oe_n.disable(point, "VHOLD") }}')
    lines = [line.strip() for line in template.render(point=entry).splitlines() if line.strip()]
    damped, plain = lines.index("option method=gear"), lines.index("option method=trap")
    runs = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2 and damped < min(runs) and max(runs) < plain == len(lines) - 1
