"""Transient runs of the PAD to IN arc, the input receiver with the CMOS threshold, over PAD slew by IN load."""

import argparse
import sys
from pathlib import Path

from knownpad import arcs, bench, corners, ngspice
from knownpad.arcs import ArcError, Point

KINDS = arcs.KINDS

# IN settles within a few of its own transitions after the ramp ends
SETTLE_NS = 4.0
SETTLE_NS_PER_PF = 2.0

# the largest step: the delay of a slow ramp grows with the ramp, so the step is also a share of it. IN still
# switches in about 0.1 ns however slowly PAD moves, and at the default truncation tolerance the steps of a
# slow ramp passed over that edge and lengthened its transitions, so the tolerance is tightened
STEP_NS = 0.1
STEP_SHARE = 0.01
OPTION = "trtol=0.5"

# a ramp shorter than the largest step is run at ngspice's own tolerance and a fixed fine step instead: with
# trtol at 0.5, 0.7 or 1 a 0.02 ns slew at ff:-40 stopped with a time step too small where PAD's ramp ends,
# whatever the step
FAST_STEP_NS = 0.01
FAST_OPTION = "trtol=7"


def timing(point, header):
    ramp = arcs.ramp_ns(point.slew_ns, header)
    width = SETTLE_NS + SETTLE_NS_PER_PF * point.load_pf
    stop = arcs.START_NS + 2 * (ramp + width)
    fast = ramp < STEP_NS
    step = FAST_STEP_NS if fast else max(STEP_NS, STEP_SHARE * ramp)
    return {"delay_ns": f"{arcs.START_NS:g}", "ramp_ns": f"{ramp:.6g}", "width_ns": f"{width:.6g}",
            "stop_ns": f"{stop:.6g}", "step_ns": f"{step:.4g}", "fall_start": arcs.START_NS + ramp + width,
            "stop": stop, "option": FAST_OPTION if fast else OPTION}


def entry(point, header, low=0.0, high=None):
    """Timing, load and raw file of one point; with high given, also the ramp on PAD as PWL pairs."""
    values = timing(point, header)
    values.update(load_pf=f"{point.load_pf:.6g}", raw=f"PAD_IN_{point.name}.raw")
    if high is not None:
        start, ramp, width = arcs.START_NS, float(values["ramp_ns"]), float(values["width_ns"])
        pairs = [(0, low), (start, low), (start + ramp, high), (start + ramp + width, high),
                 (start + 2 * ramp + width, low)]
        values["pwl"] = " ".join(f"{time:.6g}n {volts:g}" for time, volts in pairs)
    return values


def mode(pad_bench):
    """The configured mode with the driver off (OE_N high) and OUT held low."""
    return pad_bench.mode(overrides={"OE_N": pad_bench.rail("OE_N", 1), "OUT": pad_bench.rail("OUT", 0)})


def render(pad_bench, entries):
    """One session of PAD to IN points, each of which sets its own truncation tolerance."""
    return pad_bench.render("arc_tran.spice.j2", related="PAD", pin="IN", swing_in=f"{pad_bench.swing('PAD'):g}",
                            points=entries, mode=mode(pad_bench))


def jobs(pad_bench, points, workers, folder):
    """One job a worker, each holding a share of the points in one ngspice session; PAD is the ramp."""
    folder = Path(folder)
    result = []
    for index, share in ngspice.shares(points, workers):
        entries = [entry(point, pad_bench.header) for point in share]
        deck = render(pad_bench, entries)
        name = f"PAD_IN_{pad_bench.netlist_class}_{index}"
        result.append((share, ngspice.Job(name, folder / name, deck, [item["raw"] for item in entries])))
    return result


def measure_point(path, point, pad_bench):
    return arcs.measure_point(path, point, pad_bench, related="PAD", pin="IN",
                              fall_start=timing(point, pad_bench.header)["fall_start"])


def simulate(pad_bench, points, workers, folder):
    planned = jobs(pad_bench, points, workers, folder)
    results = ngspice.run_all([job for _, job in planned], workers)
    return {point: measure_point(path, point, pad_bench)
            for share, job in planned for point, path in zip(share, results[job.name])}


def characterise(pad_bench, slews, loads, workers, folder, rounds, progress=print):
    return arcs.characterise(pad_bench, slews, loads, workers, folder, rounds, progress=progress,
                             measure_points=simulate, kinds=KINDS)


def unseen_points(slews, loads, share_slew=1.0 / 3.0, share_load=2.0 / 3.0):
    """One point in each cell of the grid, at shares of its intervals that no refinement round simulates
    (the rounds probe midpoints)."""
    points = []
    for low_slew, high_slew in zip(slews, slews[1:]):
        for low_load, high_load in zip(loads, loads[1:]):
            points.append(Point(round(low_slew + share_slew * (high_slew - low_slew), 6),
                                round(low_load + share_load * (high_load - low_load), 6)))
    return points


def worst_unseen(grid, measured, bound_pct=5.0, bound_ns=0.002, kinds=KINDS):
    """The unseen point of each table whose interpolated value misses the simulated one by the largest share
    of the bound (5 % or 2 ps, whichever is larger), as (share, error in ns, point)."""
    if not measured:
        raise ArcError("no unseen points to judge")
    worst = {}
    for kind in kinds:
        found = None
        for point, values in measured.items():
            error = grid.estimate(kind, point) - values[kind]
            share = abs(error) / max(bound_pct / 100.0 * abs(values[kind]), bound_ns)
            if found is None or share > found[0]:
                found = (share, error, point)
        worst[kind] = found
    return worst


def unseen_misses(worst):
    """The tables whose worst unseen point lies past the bound."""
    return {kind: share for kind, (share, _, _) in worst.items() if share > 1.0}


# the step check: a fast and two slow points, each against a run at a fixed fine step and ngspice's default
# truncation tolerance. The refinement leaves half of the bound to interpolation, so the step may use the other
STEP_CHECK = ((Point(0.02, 0.01), 0.005), (Point(25.0, 0.01), 0.01), (Point(25.0, 1.4), 0.01))
STEP_SHARE_OF_BOUND = 0.5


def step_check(pad_bench, workers, folder):
    """Each point of STEP_CHECK run with the project's step and tolerance and with the fine step, by point."""
    planned = []
    for point, fine in STEP_CHECK:
        project = entry(point, pad_bench.header)
        reference = {**project, "step_ns": f"{fine:g}", "option": FAST_OPTION}
        for label, values in (("project", project), ("fine", reference)):
            name = f"step_{label}_{point.name}"
            planned.append((point, label, ngspice.Job(name, Path(folder) / name, render(pad_bench, [values]),
                                                      [values["raw"]])))
    results = ngspice.run_all([job for _, _, job in planned], workers)
    found = {}
    for point, label, job in planned:
        found.setdefault(point, {})[label] = measure_point(results[job.name][0], point, pad_bench)
    return found


def step_rows(found, bound_pct=5.0, bound_ns=0.002):
    """The difference of the project's step from the fine one for every point and kind, as (point, fine step,
    kind, project, fine, share of the bound)."""
    rows = []
    for point, fine_step in STEP_CHECK:
        for kind in KINDS:
            project, fine = found[point]["project"][kind], found[point]["fine"][kind]
            share = abs(project - fine) / max(bound_pct / 100.0 * abs(fine), bound_ns)
            rows.append((point, fine_step, kind, project, fine, share))
    return rows


def worst_step(rows):
    if not rows:
        raise ArcError("no step check rows")
    return max(rows, key=lambda row: row[-1])


def step_report(rows, corner, run_name):
    worst = worst_step(rows)
    lines = [f"# Time step of PAD to IN at {corner.process}:{corner.temp:g}", "",
             f"Made by `{run_name}`. Each point was run with the step and tolerance of the characterisation (the "
             f"larger of {STEP_NS:g} ns and {STEP_SHARE:g} of the ramp with `{OPTION}`, or {FAST_STEP_NS:g} ns with "
             f"ngspice's default tolerance for a ramp shorter than {STEP_NS:g} ns) and again at the fine step "
             f"given with ngspice's default tolerance. The difference may take up to {STEP_SHARE_OF_BOUND:g} of the "
             "bound of 5 % or 2 ps, whichever is larger, because the grid's refinement leaves the other half to "
             "interpolation.", "",
             "| PAD slew (ns) | Load on IN (pF) | Fine step (ns) | Table | Project (ns) | Fine (ns) "
             "| Share of the bound |",
             "|---|---|---|---|---|---|---|"]
    for point, fine_step, kind, project, fine, share in rows:
        lines.append(f"| {point.slew_ns:g} | {point.load_pf:g} | {fine_step:g} | {kind} | {project:.5f} | "
                     f"{fine:.5f} | {share:.2f} |")
    lines += ["", f"The largest difference is {worst[-1]:.2f} of the bound ({worst[2]} at {worst[0].slew_ns:g} ns and "
              f"{worst[0].load_pf:g} pF)."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    # flow imports this module
    from knownpad import flow

    parser = argparse.ArgumentParser(prog="python -m knownpad.pad_in")
    parser.add_argument("report", type=Path)
    parser.add_argument("--corner", default="tt:25")
    parser.add_argument("--out", default=Path("build"), type=Path)
    parser.add_argument("--config", default=Path("signoff/knownpad.toml"), type=Path)
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        corner = corners.parse_corners(args.corner)[0]
        files = flow.ensure_netlists(args.out, args.config)
        pad_bench = bench.Bench.load(corner, files["extracted"], "extracted")
        rows = step_rows(step_check(pad_bench, args.workers,
                                    args.out / "runs" / f"pad_in_step_{corner.process}_{corner.temp:g}"))
        run_name = f"python -m knownpad.pad_in {args.report} --corner {args.corner}"
        args.report.write_text(step_report(rows, corner, run_name))
    except flow.FLOW_ERRORS as error:
        print(f"knownpad pad_in: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.report}")
    worst = worst_step(rows)[-1]
    if worst > STEP_SHARE_OF_BOUND:
        print(f"knownpad pad_in: the step moves a value by {worst:.2f} of the bound, past {STEP_SHARE_OF_BOUND:g}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
