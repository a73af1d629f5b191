"""Transient runs of the OE_N to PAD arcs: the enable over input slew by outside load, the disable over slew."""

from pathlib import Path

import numpy

from knownpad import arcs, measure, ngspice, raw
from knownpad.arcs import ArcError, Point

ENABLE_KINDS = arcs.KINDS
DISABLE_KINDS = ("cell_rise", "cell_fall")

PULL_OHM = 10e3
ON_CURRENT_A = 1e-3

# OE_N stays high this long between the two enables, with OUT switched halfway in a fast edge. The
# driver's turn-off kicks PAD past VDDIO by about 0.15 V at the lightest load, which the 10 kohm pull would
# take some 20 ns to remove, so the pull is made this much stronger in the gap and returns to its own value
# before the edge
GAP_NS = 10.0
FAST_EDGE_NS = 0.1
PULL_RETURN_NS = 1.0
RESTORE_SHARE = 100.0

# the disable runs, one from each driven level, each from its own operating point so that the on current is
# the settled one; the current must fall and stay off within HOLD_NS of the edge
HOLD_NS = 8.0
DISABLE_STEP_NS = 0.02
# the trapezoidal rule leaves a point-to-point ripple on the hold source's current once the driver is off, which
# at ff:-40 crossed the share of the on current again after falling through it, and damping the rule (xmu = 0.49)
# did not remove it at a 0.4 ns slew. The disable runs therefore take Gear's second-order method, which does not
# ring, and set the trapezoidal rule again after them
DISABLE_METHOD = "gear"
DRIVEN = {"cell_rise": 0, "cell_fall": 1}


def _pwl(pairs):
    return " ".join(f"{time:.6g}n {value:g}" for time, value in pairs)


def enable_timing(point, header, high, low, out_high):
    """OE_N falls twice in one transient: first with OUT high and PAD pulled low, then with OUT low and PAD
    pulled high. The pull's share ramps to zero while OE_N moves, so the driver never fights it."""
    ramp = arcs.ramp_ns(point.slew_ns, header)
    width = arcs.SETTLE_NS + arcs.SETTLE_NS_PER_PF * point.load_pf
    start = arcs.START_NS
    disable = start + ramp + width
    out_at = disable + ramp + 0.5 * GAP_NS
    second = disable + ramp + GAP_NS
    stop = second + ramp + width
    oe_n = [(0, high), (start, high), (start + ramp, low), (disable, low), (disable + ramp, high),
            (second, high), (second + ramp, low)]
    share = [(0, 1), (start, 1), (start + ramp, 0), (disable + ramp, 0),
             (disable + ramp + PULL_RETURN_NS, RESTORE_SHARE), (second - 2 * PULL_RETURN_NS, RESTORE_SHARE),
             (second - PULL_RETURN_NS, 1), (second, 1), (second + ramp, 0)]
    pull_to = [(0, "low"), (disable, "low"), (disable + 0.01, "high")]
    return {"ramp": ramp, "start": start, "second": second, "stop": stop, "oe_n": oe_n, "share": share,
            "pull_to": pull_to, "out": f"{out_high:g} 0 {out_at:.6g}n {FAST_EDGE_NS:g}n {FAST_EDGE_NS:g}n 1 2"}


def enable_entry(point, header, rails):
    """The deck's values for one enable point; rails holds the levels of OE_N, OUT and PAD."""
    timing = enable_timing(point, header, rails["oe_n_high"], rails["oe_n_low"], rails["out_high"])
    levels = {"low": rails["pad_low"], "high": rails["pad_high"]}
    step = 0.02 + 0.004 * point.load_pf
    return {"oe_n": _pwl(timing["oe_n"]), "out": timing["out"], "pull_share": _pwl(timing["share"]),
            "pull_to": _pwl([(time, levels[level]) for time, level in timing["pull_to"]]),
            "load_pf": f"{point.load_pf:.6g}", "step_ns": f"{step:.4g}", "stop_ns": f"{timing['stop']:.6g}",
            "raw": f"enable_{point.name}.raw", "raws": [f"enable_{point.name}.raw"]}


def disable_timing(point, header):
    """OE_N rises once in each of two transients, with OUT held at 0 in the first and at 1 in the second."""
    ramp = arcs.ramp_ns(point.slew_ns, header)
    start = arcs.START_NS
    return {"ramp": ramp, "start": start, "stop": start + ramp + HOLD_NS}


def disable_entry(point, header, rails):
    timing = disable_timing(point, header)
    low, high = rails["oe_n_low"], rails["oe_n_high"]
    oe_n = [(0, low), (timing["start"], low), (timing["start"] + timing["ramp"], high)]
    runs = []
    for kind, level in DRIVEN.items():
        out = level * rails["out_high"]
        runs.append({"out": f"{out:g} {out:g} 1 1n 1n 1 2", "raw": f"disable_{point.name}_{kind}.raw"})
    return {"oe_n": _pwl(oe_n), "runs": runs, "step_ns": f"{DISABLE_STEP_NS:g}", "method": DISABLE_METHOD,
            "stop_ns": f"{timing['stop']:.6g}", "raws": [run["raw"] for run in runs]}


def rails(bench):
    return {"oe_n_low": bench.rail("OE_N", 0), "oe_n_high": bench.rail("OE_N", 1),
            "out_high": bench.rail("OUT", 1), "pad_low": bench.rail("PAD", 0), "pad_high": bench.rail("PAD", 1)}


def hold_volts(bench):
    return bench.rail("PAD", 0) + 0.5 * bench.swing("PAD")


def _jobs(bench, points, workers, folder, arc, entry, **deck_values):
    """One job a worker, each holding a share of the points in one ngspice session."""
    levels = rails(bench)
    result = []
    for index, share in ngspice.shares(points, workers):
        entries = [entry(point, bench.header, levels) for point in share]
        deck = bench.render(f"{arc}_tran.spice.j2", points=entries, mode=bench.mode(), **deck_values)
        name = f"{arc}_{bench.netlist_class}_{index}"
        expect = [raw for item in entries for raw in item["raws"]]
        result.append((share, ngspice.Job(name, Path(folder) / name, deck, expect)))
    return result


def enable_jobs(bench, points, workers, folder):
    levels = rails(bench)
    return _jobs(bench, points, workers, folder, "enable", enable_entry, oe_n_high=f"{levels['oe_n_high']:g}",
                 out_high=f"{levels['out_high']:g}", pull_ohm=f"{PULL_OHM:g}", low=f"{levels['pad_low']:g}")


def disable_jobs(bench, points, workers, folder):
    levels = rails(bench)
    return _jobs(bench, points, workers, folder, "disable", disable_entry, oe_n_low=f"{levels['oe_n_low']:g}",
                 hold=f"{hold_volts(bench):g}")


def _thresholds(bench):
    header = bench.header
    low, high = bench.rail("PAD", 0), bench.rail("PAD", 1)
    swing = high - low
    return {"in": bench.rail("OE_N", 0) + bench.swing("OE_N") * header.input_threshold_pct_rise / 100.0,
            "out": low + swing * header.output_threshold_pct_rise / 100.0,
            "slew_low": low + swing * header.slew_lower_threshold_pct_rise / 100.0,
            "slew_high": low + swing * header.slew_upper_threshold_pct_rise / 100.0,
            "low": low, "high": high, "swing": swing}


def measure_enable(path, point, bench):
    waves = raw.read(path, ["v(OE_N)", "v(PAD)"])
    time = waves["time"] * 1e9
    oe_n, pad = waves["v(OE_N)"], waves["v(PAD)"]
    levels = _thresholds(bench)
    timing = enable_timing(point, bench.header, bench.rail("OE_N", 1), bench.rail("OE_N", 0), bench.rail("OUT", 1))

    # PAD must rest at the pulled rail before each enable and return to it at the end
    for label, at, target in (("before the enable to 1", timing["start"], levels["low"]),
                              ("before the enable to 0", timing["second"], levels["high"]),
                              ("at the end", time[-1], levels["low"])):
        level = numpy.interp(at, time, pad)
        if abs(level - target) > arcs.SETTLED * levels["swing"]:
            raise ArcError(f"{path}: PAD is at {level:.3f} V {label}, not settled at {target:g} V")

    after = timing["second"] - 0.5
    try:
        values = {
            "cell_rise": measure.delay(time, oe_n, pad, levels["in"], levels["out"], "fall", "rise"),
            "rise_transition": measure.transition(time, pad, levels["slew_low"], levels["slew_high"], "rise"),
            "cell_fall": measure.delay(time, oe_n, pad, levels["in"], levels["out"], "fall", "fall", after=after),
            "fall_transition": measure.transition(time, pad, levels["slew_low"], levels["slew_high"], "fall",
                                                  after=after),
        }
    except measure.MeasureError as error:
        raise ArcError(f"{path}: {error}") from None
    for kind, value in values.items():
        if not value > 0:
            raise ArcError(f"{path}: {kind} is {value}, not positive")
    return values


def current_off(time, current, edge_ns, on_at, path, label, off_share):
    """Delay from the input's crossing at edge_ns until the magnitude of the current falls to off_share of its
    on value.

    The on value is the current at on_at, before the edge, and must be at least ON_CURRENT_A. After the edge
    the current must keep the sign of its on value wherever it is above the share, and after its fall it must
    stay at or below the share to the end of the run.
    """
    on = float(numpy.interp(on_at, time, current))
    if not abs(on) >= ON_CURRENT_A:
        raise ArcError(f"{path}: the on current {label} is {abs(on) * 1e3:.4g} mA, under "
                       f"{ON_CURRENT_A * 1e3:g} mA")
    share = current / on
    after = time > edge_ns
    if numpy.any(share[after] < -off_share):
        reversed_peak = float(-numpy.min(share[after]))
        raise ArcError(f"{path}: the current {label} changes sign after the edge and reaches {reversed_peak:.3g} "
                       f"of its on value ({abs(on) * 1e3:.4g} mA) the other way, past the share of {off_share:.3g}")
    try:
        end = measure.crossing(time, numpy.abs(share), off_share, "fall", after=edge_ns)
    except measure.MeasureError:
        raise ArcError(f"{path}: the current {label} never falls to {off_share:.3g} of its on value "
                       f"({abs(on) * 1e3:.4g} mA)") from None
    if numpy.any(share[time > end] > off_share):
        peak = float(numpy.max(share[time > end]))
        raise ArcError(f"{path}: the current {label} rises again to {peak:.3g} of its on value after falling "
                       f"to {off_share:.3g}")
    return end - edge_ns


def off_share(header):
    """The share of the on current at which the disable ends, from the kit header."""
    return header.zstate_leak_threshold_pct / 100.0


def measure_disable(paths, point, bench, hold="VHOLD", share=None):
    """cell_rise from the run with a driven 0 and cell_fall from the run with a driven 1, in DRIVEN's order,
    each ended at share of the on current (the kit header's by default)."""
    levels = _thresholds(bench)
    timing = disable_timing(point, bench.header)
    share = off_share(bench.header) if share is None else share
    paths = list(paths)
    if len(paths) != len(DRIVEN):
        raise ArcError(f"the disable at {point.slew_ns:g} ns takes one raw file for each driven level, "
                       f"{len(DRIVEN)} in all, not {len(paths)}: {', '.join(map(str, paths)) or 'none'}")
    values = {}
    for (kind, level), path in zip(DRIVEN.items(), paths, strict=True):
        waves = raw.read(path, ["v(OE_N)", f"i({hold})"])
        time = waves["time"] * 1e9
        try:
            edge = measure.crossing(time, waves["v(OE_N)"], levels["in"], "rise")
        except measure.MeasureError as error:
            raise ArcError(f"{path}: {error}") from None
        values[kind] = current_off(time, waves[f"i({hold})"], edge, timing["start"], path,
                                   f"from a driven {level}", share)
    return values


def simulate_enable(bench, points, workers, folder):
    planned = enable_jobs(bench, points, workers, folder)
    results = ngspice.run_all([job for _, job in planned], workers)
    return {point: measure_enable(path, point, bench)
            for share, job in planned for point, path in zip(share, results[job.name])}


def simulate_disable(bench, points, workers, folder):
    planned = disable_jobs(bench, points, workers, folder)
    results = ngspice.run_all([job for _, job in planned], workers)
    found = {}
    for share, job in planned:
        paths = list(results[job.name])
        for point in share:
            found[point] = measure_disable([paths.pop(0) for _ in DRIVEN], point, bench)
    return found


def characterise_enable(bench, slews, loads, workers, folder, rounds, progress=print):
    return arcs.characterise(bench, slews, loads, workers, folder, rounds, progress=progress,
                             measure_points=simulate_enable, kinds=ENABLE_KINDS)


def characterise_disable(bench, slews, workers, folder, rounds, progress=print):
    """The disable has no load axis, so its grid holds one load of 0 and gains slews alone."""
    return arcs.characterise(bench, slews, [0.0], workers, folder, rounds, progress=progress,
                             measure_points=simulate_disable, kinds=DISABLE_KINDS)


def disable_point(slew_ns):
    return Point(slew_ns, 0.0)
