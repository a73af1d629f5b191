"""Transient runs of the OUT to PAD arc over a grid of input slew by outside load."""

from dataclasses import dataclass
from pathlib import Path

import numpy

from knownpad import measure, ngspice, raw, tables

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# the edge starts after 1 ns and both edges share one transient; PAD must settle in the width
START_NS = 1.0
SETTLE_NS = 8.0
SETTLE_NS_PER_PF = 0.45
SETTLED = 0.02


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    slew_ns: float
    load_pf: float

    @property
    def name(self):
        return f"s{self.slew_ns:g}_c{self.load_pf:g}"


def ramp_ns(slew_ns, header):
    share = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0
    return slew_ns / share


def timing(point, header, step_ns=None):
    ramp = ramp_ns(point.slew_ns, header)
    width = SETTLE_NS + SETTLE_NS_PER_PF * point.load_pf
    stop = START_NS + 2 * (ramp + width)
    step = 0.02 + 0.004 * point.load_pf if step_ns is None else step_ns
    return {"delay_ns": f"{START_NS:g}", "ramp_ns": f"{ramp:.6g}", "width_ns": f"{width:.6g}",
            "stop_ns": f"{stop:.6g}", "step_ns": f"{step:.4g}",
            "fall_start": START_NS + ramp + width, "stop": stop}


def entry(point, header, step_ns=None):
    """Timing, load and raw file of one point, as the transient decks take them."""
    values = timing(point, header, step_ns)
    values.update(load_pf=f"{point.load_pf:.6g}", raw=f"{point.name}.raw")
    return values


def jobs(bench, points, workers, folder, related="OUT", pin="PAD", step_ns=None):
    """One job a worker, each holding a share of the points in one ngspice session."""
    folder = Path(folder)
    result = []
    for index, share in ngspice.shares(points, workers):
        entries = [entry(point, bench.header, step_ns) for point in share]
        deck = bench.render("arc_tran.spice.j2", related=related, pin=pin,
                            swing_in=f"{bench.swing(related):g}", points=entries,
                            mode=bench.mode(overrides={"OE_N": bench.rail("OE_N", 0)}))
        name = f"{related}_{pin}_{bench.netlist_class}_{index}"
        result.append((share, ngspice.Job(name, folder / name, deck, [item["raw"] for item in entries])))
    return result


def levels(bench, related="OUT", pin="PAD"):
    """The input's threshold and the output's threshold and slew points in volts, from the kit header's
    percentages of each pin's own rails."""
    header = bench.header
    low, high = bench.rail(pin, 0), bench.rail(pin, 1)
    swing = high - low
    return {"in": bench.rail(related, 0) + bench.swing(related) * header.input_threshold_pct_rise / 100.0,
            "out": low + swing * header.output_threshold_pct_rise / 100.0,
            "slew_low": low + swing * header.slew_lower_threshold_pct_rise / 100.0,
            "slew_high": low + swing * header.slew_upper_threshold_pct_rise / 100.0,
            "low": low, "high": high, "swing": swing}


def measure_point(path, point, bench, related="OUT", pin="PAD", fall_start=None):
    """The four kinds of one point; fall_start is where the falling input edge starts, that of timing() unless
    the deck placed it elsewhere."""
    waves = raw.read(path, [f"v({related})", f"v({pin})"])
    fall_start = timing(point, bench.header)["fall_start"] if fall_start is None else fall_start
    try:
        return measure_waves(waves["time"] * 1e9, waves[f"v({related})"], waves[f"v({pin})"], fall_start,
                             levels(bench, related, pin), pin)
    except (ArcError, measure.MeasureError) as error:
        raise ArcError(f"{path}: {error}") from None


def measure_waves(time, vin, vout, fall_start, found, pin="PAD"):
    """Delays and transitions of one rising and one falling input edge, the fall starting at fall_start (ns);
    found holds the thresholds of levels()."""
    # the output must be at its rail before each edge and at the end, else the width was too short
    for label, at in (("before the rising edge", START_NS), ("before the falling edge", fall_start),
                      ("at the end", time[-1])):
        level = numpy.interp(at, time, vout)
        target = found["high"] if label == "before the falling edge" else found["low"]
        if abs(level - target) > SETTLED * found["swing"]:
            raise ArcError(f"{pin} is at {level:.3f} V {label}, not settled at {target:g} V")

    values = {
        "cell_rise": measure.delay(time, vin, vout, found["in"], found["out"], "rise", "rise"),
        "rise_transition": measure.transition(time, vout, found["slew_low"], found["slew_high"], "rise"),
        "cell_fall": measure.delay(time, vin, vout, found["in"], found["out"], "fall", "fall",
                                   after=fall_start - 0.5),
        "fall_transition": measure.transition(time, vout, found["slew_low"], found["slew_high"], "fall",
                                              after=fall_start - 0.5),
    }
    for kind, value in values.items():
        if not value > 0:
            raise ArcError(f"{kind} is {value}, not positive")
    return values


def simulate(bench, points, workers, folder, related="OUT", pin="PAD"):
    planned = jobs(bench, points, workers, folder, related, pin)
    results = ngspice.run_all([job for _, job in planned], workers)
    measured = {}
    for share, job in planned:
        for point, path in zip(share, results[job.name]):
            measured[point] = measure_point(path, point, bench, related, pin)
    return measured


@dataclass
class Grid:
    slews: list
    loads: list
    values: dict

    def table(self, kind):
        return numpy.array([[self.values[Point(slew, load)][kind] for load in self.loads]
                            for slew in self.slews])

    def lookup(self, kind):
        # a grid of one load is a table of slew alone
        if len(self.loads) == 1:
            return tables.Curve(self.slews, self.table(kind)[:, 0])
        return tables.Table(self.slews, self.loads, self.table(kind))

    def estimate(self, kind, point):
        if len(self.loads) == 1:
            return tables.interpolate_curve(self.lookup(kind), point.slew_ns)
        return tables.interpolate(self.lookup(kind), point.slew_ns, point.load_pf)


def refinements(grid, probes, bound_pct, bound_ns, kinds=KINDS):
    """Axis points to add where a simulated midpoint misses the interpolated value by more than half the bound."""
    slews, loads = set(), set()
    for point, values in probes.items():
        for kind in kinds:
            estimate = grid.estimate(kind, point)
            error = abs(estimate - values[kind])
            if error > max(0.5 * bound_pct / 100.0 * abs(values[kind]), 0.5 * bound_ns):
                if point.slew_ns not in grid.slews:
                    slews.add(point.slew_ns)
                if point.load_pf not in grid.loads:
                    loads.add(point.load_pf)
    return sorted(slews), sorted(loads)


def midpoints(axis):
    return [0.5 * (axis[index] + axis[index + 1]) for index in range(len(axis) - 1)]


def characterise(bench, slews, loads, workers, folder, rounds, bound_pct=5.0, bound_ns=0.002, progress=print,
                 measure_points=None, kinds=KINDS):
    """Seed grid, then add axis points where the value between two points is poorly interpolated.

    measure_points(bench, points, workers, folder) gives the arc's kinds at each point; OUT to PAD by default.
    """
    simulate_points = measure_points or simulate
    slews, loads = sorted(slews), sorted(loads)
    values = simulate_points(bench, [Point(s, c) for s in slews for c in loads], workers, Path(folder) / "seed")
    if rounds == 0:
        return Grid(slews, loads, values), {}
    for round_number in range(rounds):
        grid = Grid(slews, loads, values)
        probes = [Point(s, c) for s in midpoints(slews) for c in loads]
        probes += [Point(s, c) for s in slews for c in midpoints(loads)]
        fresh = [point for point in probes if point not in values]
        probed = {point: values[point] for point in probes if point in values}
        probed.update(simulate_points(bench, fresh, workers, Path(folder) / f"probe{round_number}"))
        new_slews, new_loads = refinements(grid, probed, bound_pct, bound_ns, kinds)
        progress(f"round {round_number}: {len(probes)} probes, adding slews {new_slews} and loads {new_loads}")
        values.update(probed)
        if not new_slews and not new_loads:
            return Grid(slews, loads, values), probed
        slews = sorted(slews + new_slews)
        loads = sorted(loads + new_loads)
        missing = [Point(s, c) for s in slews for c in loads if Point(s, c) not in values]
        values.update(simulate_points(bench, missing, workers, Path(folder) / f"fill{round_number}"))
    raise ArcError(f"the grid still misses between points after {rounds} rounds")
