"""knownpad reduce: AC moments of an RC net, checked against its matrices, and its reduced model against the full net."""

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from knownpad import ladder, measure, moments, ngspice, raw, spef
from knownpad.bench import environment
from knownpad.moments import ReduceError

AC_RAW = "net_ac.raw"
TRAN_RAW = "net_tran.raw"
MINIMUM_POINTS = 20

# a sink's 50 % delay of the reduced model against the full net
DELAY_FRACTION = 0.05
DELAY_FLOOR_S = 2e-12

# the ramp, the step and the stop time in units of the slowest time constant, (source + net R) x net C;
# the shortest sink delay of the ladders (22 ps through 200 ohm) spans 40 steps
RISE_SHARE = 1e-3
STEP_SHARE = 1e-3
STOP_SHARE = 5.0

# pi elements from the AC fit against the exact moments and against OpenSTA's reduction
PI_TOLERANCE = 0.01


def ac_job(net, deck, folder):
    low, high = moments.band(net)[[0, -1]]
    text = environment().get_template("net_ac.spice.j2").render(
        net=net, deck=Path(deck).resolve(), points_per_decade=moments.POINTS_PER_DECADE,
        frequency_low=low, frequency_high=high, raw=AC_RAW)
    return ngspice.Job(f"{net.name}_ac", Path(folder), text, [AC_RAW])


def fitted(net, path):
    """Moments from the AC run: y1 to y3 of the drive's admittance and m1, m2 of every sink."""
    vectors = ["i(vdrive)"] + [f"v(sink{k})" for k in range(1, len(net.sinks) + 1)]
    waves = raw.read(path, vectors)
    frequency = waves["frequency"]
    low, high = moments.band(net)[[0, -1]]
    if len(frequency) < MINIMUM_POINTS or not (numpy.isclose(frequency[0], low, rtol=1e-6)
                                               and frequency[-1] <= high * (1 + 1e-6)):
        raise ReduceError(f"{path}: {len(frequency)} frequencies from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                          f"not {MINIMUM_POINTS} or more in the band from {low:.4g} to {high:.4g} Hz")

    # the source's branch current flows into its positive node, so the net draws -i
    admittance = -waves["i(vdrive)"]
    y = moments.fit_admittance(frequency, admittance, net.time_constant, f"{net.name} admittance")
    sinks = {}
    for k, sink in enumerate(net.sinks, start=1):
        sinks[sink] = moments.fit_transfer(frequency, waves[f"v(sink{k})"], net.time_constant,
                                           f"{net.name} transfer to {sink}")
    return moments.Moments(y, sinks), frequency, admittance


def relative_error(value, reference):
    if reference == 0:
        raise ReduceError(f"reference value is zero, so {value:.6g} has no relative error")
    return value / reference - 1


def worst_moment(fit, exact):
    """The fitted moment furthest from its exact value, as (name, fitted, exact, relative error)."""
    pairs = [(f"y{k}", fit.y[k - 1], exact.y[k - 1]) for k in (1, 2, 3)]
    for sink, (m1, m2) in exact.sinks.items():
        pairs += [(f"m1 of {sink}", fit.sinks[sink][0], m1), (f"m2 of {sink}", fit.sinks[sink][1], m2)]
    errors = [(name, value, reference, relative_error(value, reference)) for name, value, reference in pairs]
    return max(errors, key=lambda item: abs(item[3]))


def compare_moments(fit, exact, tolerance=moments.MOMENT_TOLERANCE):
    name, value, reference, error = worst = worst_moment(fit, exact)
    if abs(error) > tolerance:
        raise ReduceError(f"{name} of the AC fit is {value:.6g}, the exact moments give {reference:.6g}: "
                          f"{100 * error:+.3g} %, past {100 * tolerance:g} %")
    return worst


def worst_element(model, reference):
    """The pi element furthest from a reference pi model, as (element, value, reference, relative error)."""
    errors = []
    for field in ("c_near", "r_pi", "c_far"):
        value, expected = getattr(model, field), getattr(reference, field)

        # a near capacitance that the reference holds at zero is judged against the whole net
        scale = abs(expected) if expected != 0 else abs(reference.c_near + reference.c_far)
        errors.append((field, value, expected, (value - expected) / scale))
    return max(errors, key=lambda item: abs(item[3]))


def compare_pi(model, reference, what, tolerance=PI_TOLERANCE):
    field, value, expected, error = worst = worst_element(model, reference)
    if abs(error) > tolerance:
        raise ReduceError(f"{field} is {value:.6g}, {what} gives {expected:.6g}: {100 * error:+.3g} %, "
                          f"past {100 * tolerance:g} %")
    return worst


def tran_job(net, deck, pi, sinks, source_ohm, folder):
    slowest = (source_ohm + net.total_resistance) * net.total_capacitance
    text = environment().get_template("net_tran.spice.j2").render(
        net=net, deck=Path(deck).resolve(), pi=pi, sinks=[sinks[sink] for sink in net.sinks],
        source_ohm=source_ohm, rise=RISE_SHARE * slowest, step=STEP_SHARE * slowest,
        stop=STOP_SHARE * slowest, raw=TRAN_RAW)
    return ngspice.Job(f"{net.name}_tran_{source_ohm:g}", Path(folder), text, [TRAN_RAW])


@dataclass
class SinkDelay:
    sink: str
    full: float
    reduced: float

    @property
    def error(self):
        return self.reduced - self.full

    @property
    def allowed(self):
        return max(DELAY_FRACTION * abs(self.full), DELAY_FLOOR_S)

    @property
    def share(self):
        """The error as a share of what is allowed; above 1 is a miss."""
        return abs(self.error) / self.allowed


def sink_delays(net, path):
    count = len(net.sinks)
    vectors = ["v(in)"] + [f"v(fsink{k})" for k in range(1, count + 1)] + [f"v(rsink{k})" for k in range(1, count + 1)]
    waves = raw.read(path, vectors)
    time = waves["time"]
    delays = []
    for k, sink in enumerate(net.sinks, start=1):
        try:
            full = measure.delay(time, waves["v(in)"], waves[f"v(fsink{k})"], 0.5, 0.5, "rise", "rise")
            reduced = measure.delay(time, waves["v(in)"], waves[f"v(rsink{k})"], 0.5, 0.5, "rise", "rise")
        except measure.MeasureError as error:
            raise ReduceError(f"{path}: sink {sink}: {error}") from error
        delays.append(SinkDelay(sink, full, reduced))
    return delays


def worst_sink(delays):
    if not delays:
        raise ReduceError("no sink delays to judge")
    return max(delays, key=lambda delay: delay.share)


@dataclass
class Reduction:
    net: moments.Net
    fit: moments.Moments
    exact: moments.Moments
    pi: moments.PiModel
    sinks: dict
    frequency: numpy.ndarray
    admittance: numpy.ndarray
    worst_moment: tuple
    worst_pi: tuple

    @property
    def effective_resistance(self):
        return moments.effective_resistance(*self.fit.y[:2])


def reduced_model(net, fit):
    """The pi model and every sink's model from the fitted moments; one that is not realisable is an error."""
    pi = moments.pi_model(*fit.y)
    sinks = {sink: moments.sink_model(*fit.sinks[sink], where=f"{net.name} sink {sink}") for sink in net.sinks}
    return pi, sinks


def reduce(net, deck, folder, workers=1):
    """AC run, fit, exact moments and pi model of one net; the transient checks come after, one per source."""
    folder = Path(folder)
    job = ac_job(net, deck, folder / "ac")
    ngspice.run_all([job], workers)
    fit, frequency, admittance = fitted(net, job.folder / AC_RAW)
    exact = moments.exact(net)
    worst_moment = compare_moments(fit, exact)
    pi, sinks = reduced_model(net, fit)
    worst_pi = compare_pi(pi, moments.pi_model(*exact.y), "the exact moments")
    return Reduction(net, fit, exact, pi, sinks, frequency, admittance, worst_moment, worst_pi)


def delay_check(reduction, deck, sources, folder, workers):
    """Every sink's 50 % delay of the reduced model against the full net, for each source resistance."""
    folder = Path(folder)
    jobs = {source: tran_job(reduction.net, deck, reduction.pi, reduction.sinks, source,
                             folder / f"tran_{source:g}") for source in sources}
    ngspice.run_all(list(jobs.values()), workers)
    return {source: sink_delays(reduction.net, job.folder / TRAN_RAW) for source, job in jobs.items()}


def summary(reduction, checks, sta_pi=None):
    net = reduction.net
    y1, y2, y3 = reduction.fit.y
    result = {
        "net": net.name, "drive": net.drive, "sinks": len(net.sinks),
        "total_resistance_ohm": net.total_resistance, "total_capacitance_f": net.total_capacitance,
        "y1": y1, "y2": y2, "y3": y3, "exact_y": list(reduction.exact.y),
        "worst_moment": {"name": reduction.worst_moment[0], "error": reduction.worst_moment[3]},
        "pi": asdict(reduction.pi),
        "worst_pi_against_exact": {"element": reduction.worst_pi[0], "error": reduction.worst_pi[3]},
        "effective_resistance_ohm": reduction.effective_resistance,
        "elmore_s": reduction.fit.elmore,
        "sink_models": {sink: asdict(model) for sink, model in reduction.sinks.items()},
        "delays": {},
    }
    result["exact_pi"] = asdict(moments.pi_model(*reduction.exact.y))
    result["points"] = len(reduction.frequency)
    if sta_pi is not None:
        result["opensta_pi"] = asdict(sta_pi)
        element, _, _, error = worst_element(sta_pi, reduction.pi)
        result["worst_pi_against_opensta"] = {"element": element, "error": error}
    for source, delays in checks.items():
        worst = worst_sink(delays)
        result["delays"][f"{source:g}"] = {
            "worst_sink": worst.sink, "worst_share": worst.share, "worst_error_s": worst.error,
            "worst_full_s": worst.full, "passes": worst.share <= 1,
            "sinks": {delay.sink: [delay.full, delay.reduced] for delay in delays}}
    return result


def write_json(result, path):
    Path(path).write_text(json.dumps(result, indent=1) + "\n")


def plot(reduction, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    y1, y2, y3 = reduction.fit.y
    omega = 2 * numpy.pi * reduction.frequency
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 6))
    upper.semilogx(reduction.frequency, reduction.admittance.imag / omega * 1e12, "o", label="ngspice")
    upper.semilogx(reduction.frequency, (y1 - y3 * omega ** 2) * 1e12, "-", label="y1 - y3 w^2")
    upper.set_ylabel("Im(Y)/w (pF)")
    upper.legend()
    lower.semilogx(reduction.frequency, reduction.admittance.real / omega ** 2 * 1e24, "o", label="ngspice")
    lower.semilogx(reduction.frequency, numpy.full_like(omega, -y2) * 1e24, "-", label="-y2, its low-frequency limit")
    lower.set_ylabel("Re(Y)/w^2 (pF ps)")
    lower.set_xlabel("frequency (Hz)")
    lower.legend()
    figure.suptitle(f"{reduction.net.name}: driving-point admittance and its moments")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def misses(result):
    """The checks of one net that missed, as (key, reason) pairs."""
    found = []
    for source, check in result["delays"].items():
        if not check["passes"]:
            found.append((f"delay-{source}ohm",
                          f"sink {check['worst_sink']} misses the full net by {check['worst_error_s'] * 1e12:+.2f} ps "
                          f"of {check['worst_full_s'] * 1e12:.1f} ps ({check['worst_share']:.2f} of 5 % or 2 ps) "
                          f"through {source} ohm"))
    if "opensta_pi" in result and abs(result["worst_pi_against_opensta"]["error"]) > PI_TOLERANCE:
        worst = result["worst_pi_against_opensta"]
        found.append(("opensta", f"OpenSTA's {worst['element']} differs from the AC fit's by "
                                 f"{100 * worst['error']:+.3g} %, past {100 * PI_TOLERANCE:g} %"))
    return found


def report_text(result):
    pi, exact_pi = result["pi"], result["exact_pi"]
    rows = [("total resistance", f"{result['total_resistance_ohm']:.6g} ohm", ""),
            ("total capacitance", f"{result['total_capacitance_f'] * 1e12:.6g} pF", ""),
            ("y1", f"{result['y1'] * 1e12:.6g} pF", f"{result['exact_y'][0] * 1e12:.6g} pF"),
            ("y2", f"{result['y2'] * 1e24:.6g} pF ps", f"{result['exact_y'][1] * 1e24:.6g} pF ps"),
            ("y3", f"{result['y3'] * 1e36:.6g} pF ps^2", f"{result['exact_y'][2] * 1e36:.6g} pF ps^2"),
            ("R_eff = -y2/y1^2", f"{result['effective_resistance_ohm']:.6g} ohm", ""),
            ("C_near", f"{pi['c_near'] * 1e12:.6g} pF", f"{exact_pi['c_near'] * 1e12:.6g} pF"),
            ("R_pi", f"{pi['r_pi']:.6g} ohm", f"{exact_pi['r_pi']:.6g} ohm"),
            ("C_far", f"{pi['c_far'] * 1e12:.6g} pF", f"{exact_pi['c_far'] * 1e12:.6g} pF")]
    elmore = result["elmore_s"]
    slowest = max(elmore, key=elmore.get)
    lines = [f"# {result['net']}", "",
             f"Reduction of net {result['net']} from its driving point {result['drive']} to its "
             f"{result['sinks']} sinks, written by knownpad reduce. The moments are fitted to an AC sweep of "
             f"{result['points']} points and checked against the moments of the net's conductance and "
             f"capacitance matrices.", "",
             "| Figure | AC fit | exact moments |", "|---|---|---|",
             *[f"| {name} | {fit} | {exact} |" for name, fit, exact in rows], "",
             f"The worst fitted moment is {result['worst_moment']['name']}, at "
             f"{100 * result['worst_moment']['error']:+.2g} % of its exact value. The largest Elmore delay is "
             f"{elmore[slowest] * 1e12:.4g} ps, at sink {slowest}."]
    if "opensta_pi" in result:
        sta = result["opensta_pi"]
        worst = result["worst_pi_against_opensta"]
        lines += ["", f"OpenSTA's report_dcalc reduces the written SPEF to C2 = {sta['c_near'] * 1e12:.6g} pF, "
                      f"Rpi = {sta['r_pi']:.6g} ohm and C1 = {sta['c_far'] * 1e12:.6g} pF. Its {worst['element']} "
                      f"differs from the AC fit's by {100 * worst['error']:+.3g} % (bound {100 * PI_TOLERANCE:g} %)."]
    lines += ["", "Every sink's 50 % delay of the reduced model (pi model and a two-moment sink model) against "
                  "the full net in ngspice, both driven through the same source resistance by one ramp:", "",
              "| Source | Worst sink | Full net | Reduced | Error | Share of 5 % or 2 ps |", "|---|---|---|---|---|---|"]
    for source, check in result["delays"].items():
        full = check["worst_full_s"]
        lines.append(f"| {source} ohm | {check['worst_sink']} | {full * 1e12:.2f} ps | "
                     f"{(full + check['worst_error_s']) * 1e12:.2f} ps | {check['worst_error_s'] * 1e12:+.2f} ps | "
                     f"{check['worst_share']:.2f} |")
    return "\n".join(lines) + "\n"


def run(net_name, deck, sources, out, to, workers):
    """knownpad reduce: the figures, SPEF, report and plot of one net, and the checks that missed."""
    if not sources or any(not source > 0 for source in sources):
        raise ReduceError(f"source resistances must be given and above zero, not {sources}")
    net = moments.read_net(deck, net_name)
    stem = spef.file_stem(net.name)
    folder = Path(out) / "runs" / f"reduce_{stem}"
    to = Path(to)

    reduction = reduce(net, deck, folder, workers)
    checks = delay_check(reduction, deck, sources, folder, workers)
    to.mkdir(parents=True, exist_ok=True)
    written = spef.write(net, to)
    (folder / "sta").mkdir(parents=True, exist_ok=True)
    sta_pi = spef.sta_reduction(folder / "sta", *written)

    result = summary(reduction, checks, sta_pi)
    write_json(result, to / f"{stem}.json")
    (to / f"{stem}.md").write_text(report_text(result))
    plot(reduction, to / f"{stem}.png")
    return result, misses(result), [*written, to / f"{stem}.json", to / f"{stem}.md", to / f"{stem}.png"]


def summary_lines(result):
    pi = result["pi"]
    elmore = result["elmore_s"]
    lines = [f"net {result['net']}: {result['sinks']} sinks, {result['total_resistance_ohm']:.6g} ohm and "
             f"{result['total_capacitance_f'] * 1e12:.6g} pF in all",
             f"y1 {result['y1']:.6g} F, y2 {result['y2']:.6g} F s, y3 {result['y3']:.6g} F s^2; worst against the "
             f"exact moments {100 * result['worst_moment']['error']:+.2g} % ({result['worst_moment']['name']})",
             f"pi model: C_near {pi['c_near'] * 1e12:.6g} pF, R_pi {pi['r_pi']:.6g} ohm, C_far {pi['c_far'] * 1e12:.6g} pF",
             f"R_eff {result['effective_resistance_ohm']:.6g} ohm; Elmore delay {min(elmore.values()) * 1e12:.4g} "
             f"to {max(elmore.values()) * 1e12:.4g} ps"]
    for source, check in result["delays"].items():
        lines.append(f"through {source} ohm: worst sink {check['worst_sink']}, {check['worst_error_s'] * 1e12:+.2f} ps "
                     f"of {check['worst_full_s'] * 1e12:.1f} ps, {check['worst_share']:.2f} of 5 % or 2 ps")
    return lines


# the ladders' delay check drives each through these shares of its own total resistance
SOURCE_SHARES = (0.1, 1.0, 4.0)


def ladder_fits(folder, workers):
    """Every ladder of the fixed list fitted and reduced, with no transient or OpenSTA run; returns each ladder's
    record and the reductions of the ladders whose model is realisable."""
    folder = Path(folder)
    cases = []
    for item in ladder.fixed_list():
        deck = folder / item.name / f"{item.name}.spice"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(item.deck())
        cases.append((item, deck, moments.read_net(deck, item.name)))

    jobs = [ac_job(net, deck, folder / item.name / "ac") for item, deck, net in cases]
    ngspice.run_all(jobs, workers)

    records, reductions = [], []
    for (item, deck, net), job in zip(cases, jobs):
        fit, frequency, admittance = fitted(net, job.folder / AC_RAW)
        exact = moments.exact(net)
        record = {"name": item.name, "sections": item.sections, "drive": item.drive,
                  "r_eff_fit": moments.effective_resistance(*fit.y[:2]),
                  "r_eff_closed": item.effective_resistance(), "limit": item.limit(),
                  "worst_moment": worst_moment(fit, exact),
                  "worst_pi": worst_element(moments.pi_elements(*fit.y), moments.pi_elements(*exact.y)),
                  "opensta": None, "delays": {}, "error": None}
        records.append(record)
        try:
            pi, sinks = reduced_model(net, fit)
        except ReduceError as error:
            record["error"] = str(error)
            continue
        reductions.append((record, item, deck, Reduction(net, fit, exact, pi, sinks, frequency, admittance,
                                                         record["worst_moment"], record["worst_pi"])))
    return records, reductions


def ladder_results(folder, workers):
    """Every ladder of the fixed list reduced and checked; a ladder that misses is kept with its errors."""
    folder = Path(folder)
    records, reductions = ladder_fits(folder, workers)

    # every transient of the list in one pool
    planned = []
    for record, item, deck, reduced in reductions:
        for share in SOURCE_SHARES:
            source = share * item.resistance
            planned.append((record, reduced, source, tran_job(reduced.net, deck, reduced.pi, reduced.sinks, source,
                                                              folder / item.name / f"tran_{source:g}")))
    ngspice.run_all([job for *_, job in planned], workers)
    for record, reduced, source, job in planned:
        record["delays"][source] = worst_sink(sink_delays(reduced.net, job.folder / TRAN_RAW))

    for record, item, deck, reduced in reductions:
        written = spef.write(reduced.net, folder / item.name / "sta")
        sta_pi = spef.sta_reduction(folder / item.name / "sta", *written)
        record["opensta"] = worst_element(sta_pi, reduced.pi)
    return records


def ladder_misses(records):
    """Keys and reasons of every check of the fixed list that missed, in the form of signoff/pending."""
    found = []
    for record in records:
        name = record["name"]
        if record["error"]:
            found.append((f"reduce:{name}:model", record["error"]))
        if record["opensta"] is not None and abs(record["opensta"][3]) > PI_TOLERANCE:
            element, value, expected, error = record["opensta"]
            found.append((f"reduce:{name}:opensta", f"OpenSTA's {element} is {value:.6g} against {expected:.6g} "
                                                    f"from the AC fit, {100 * error:+.3g} %"))
        for source, worst in record["delays"].items():
            if worst.share > 1:
                found.append((f"reduce:{name}:delay-{source:g}ohm",
                              f"sink {worst.sink} misses the full ladder by {worst.error * 1e12:+.2f} ps of "
                              f"{worst.full * 1e12:.1f} ps through {source:g} ohm"))
    return found


def ladder_report(records, run):
    lines = [
        "# Effective resistance and reduced models of uniform RC ladders", "",
        "Each ladder of the fixed list in knownpad/ladder.py has n T sections, 2 kohm and 0.25 pF in all, "
        "and is driven from one end or from both ends, which is how a wide gate is contacted. "
        "The effective resistance R_eff = -y2/y1^2 comes from the moments fitted to an AC sweep in ngspice. "
        "The discrete closed form is Rg/3 (1 + 1/2n^2) from one end and Rg/12 (1 + 2/n^2) from both ends, so it "
        "tends to the distributed gate's Rg/3 and Rg/12 (Implementation Technology, Sections 6.2.2.5 and 6.2.3.2).",
        "",
        f"Made by `{run}`.", "",
        "| n | drive | R_eff (AC fit) | discrete closed form | Rg/3 or Rg/12 | pi against exact | "
        "pi against OpenSTA | worst sink, 0.1 Rg | worst sink, Rg | worst sink, 4 Rg |",
        "|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        opensta = f"{100 * record['opensta'][3]:+.2g} % ({record['opensta'][0]})" if record["opensta"] else "not run"
        delays = []
        for share in SOURCE_SHARES:
            worst = next((value for source, value in record["delays"].items()
                          if numpy.isclose(source, share * ladder.RESISTANCE_OHM)), None)
            delays.append(f"{100 * worst.error / worst.full:+.2g} % ({worst.share:.2f})" if worst else "not run")
        lines.append(f"| {record['sections']} | {record['drive']} | {record['r_eff_fit']:.6g} ohm | "
                     f"{record['r_eff_closed']:.6g} ohm | {record['limit']:.6g} ohm | "
                     f"{100 * record['worst_pi'][3]:+.2g} % ({record['worst_pi'][0]}) | {opensta} | "
                     + " | ".join(delays) + " |")
    misses = ladder_misses(records)
    lines += ["", "A sink column gives the worst sink's delay error of the reduced model against the full ladder "
                  "and, in parentheses, its share of 5 % or 2 ps, whichever is larger. A share above 1 is a miss.",
              "", f"{len(misses)} checks miss, and each stands in signoff/pending:", ""]
    lines += [f"- {key}: {reason}" for key, reason in misses] or ["- none"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import argparse
    import os

    parser = argparse.ArgumentParser(prog="python -m knownpad.reduction")
    parser.add_argument("report", type=Path)
    parser.add_argument("--out", default=Path("build"), type=Path)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()
    found = ladder_results(args.out / "runs" / "ladders", args.workers)
    args.report.write_text(ladder_report(found, f"make ladders (python -m knownpad.reduction {args.report})"))
    print(f"wrote {args.report}")
