"""ngspice's default matrix solver against KLU on the characterised copy at one corner."""

import argparse
import dataclasses
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from knownpad import arcs, bench, committed, copycheck, corners, flow, ngspice, oe_n, pad_in, pincap, reference
from knownpad.arcs import Point

REPORT = "solver.md"

# KLU's value of a figure against the default solver's, as a share of the default's value with a floor in
# time, and with no floor for a capacitance
BOUND_PCT = 0.01
BOUND_PS = 0.01

# the default solver first, so that its session of each item starts beside the KLU one
SOLVERS = ("default", "klu")
LOGGED = {"default": "SPARSE 1.3", "klu": "KLU"}
NAMES = {"default": "Sparse 1.3", "klu": "KLU"}

# the corners of the full grid, and one disable point
FULL = flow.GRIDS["full"]
SLEWS_NS = (min(FULL["slews"]), max(FULL["slews"]))
LOADS_PF = (min(FULL["loads"]), max(FULL["loads"]))
OUT_PAD_POINTS = tuple(Point(slew, load) for slew in SLEWS_NS for load in LOADS_PF)
ENABLE_POINTS = (Point(SLEWS_NS[0], LOADS_PF[0]), Point(SLEWS_NS[1], LOADS_PF[1]))
DISABLE_SLEW_NS = 0.1
PAD_IN = FULL["pad_in"]
PAD_IN_POINTS = tuple(Point(slew, load) for slew in (min(PAD_IN["slews"]), max(PAD_IN["slews"]))
                      for load in (min(PAD_IN["loads"]), max(PAD_IN["loads"])))

# a figure past the bound stands in signoff/pending under its key
PENDING = Path("signoff/pending")
MISS_PREFIX = "solver:"

# the session's own figures as `rusage all` prints them at its end
SOLVER_LINE = re.compile(r"^Using (?P<solver>.+?) as Direct Linear Solver\s*$", re.M)
SETUP_TIMES = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time")
ANALYSIS_TIME = "Total analysis time (seconds)"

# the report as the tests read it back
TITLE = re.compile(r"# Matrix solvers at (?P<label>\S+)")
MADE_BY = re.compile(r"Made by `(?P<command>python -m knownpad\.solver [^`]+)`\.")
FIGURES_HEADING = "| Session | Figure | Sparse 1.3 | KLU | Difference | Bound | Within bound |"
FIGURE_ROW = re.compile(r"\| (?P<session>[^|]+?) \| (?P<figure>[^|]+?) \| (?P<default>\S+) (?P<default_unit>\S+) "
                        r"\| (?P<klu>\S+) (?P<klu_unit>\S+) \| [-+]\d+\.\d+ (?:ps|%) \| \d+\.\d+ (?:ps|%) "
                        r"\| (?:yes|no) \|")
SESSIONS_HEADING = ("| Session | Sparse 1.3 set-up (s) | Sparse 1.3 analysis (s) | KLU set-up (s) "
                    "| KLU analysis (s) |")
SESSION_ROW = re.compile(r"\| (?P<session>[^|]+?)(?: \| \d+\.\d+){4} \|")
TOTAL = "Total"


# a comparison error, so the command line reports it with the flow's other errors
class SolverError(reference.ComparisonError):
    pass


# the bound

@dataclass(frozen=True)
class Row:
    session: str
    figure: str
    default: float
    klu: float

    @property
    def unit(self):
        return copycheck.unit(self.figure)

    @property
    def difference(self):
        return self.klu - self.default

    @property
    def difference_pct(self):
        return self.difference / self.default * 100.0

    @property
    def allowed(self):
        share = BOUND_PCT / 100.0 * abs(self.default)
        return max(share, BOUND_PS * 1e-3) if self.unit == "ns" else share

    @property
    def within(self):
        return abs(self.difference) <= self.allowed

    def difference_text(self):
        if self.unit == "ns":
            return f"{self.difference * 1e3:+.4f} ps"
        return f"{self.difference_pct:+.4f} %"

    def bound_text(self):
        return f"{self.allowed * 1e3:.4f} ps" if self.unit == "ns" else f"{BOUND_PCT:.4f} %"

    @property
    def key(self):
        return f"{MISS_PREFIX}{self.session.replace(' ', '_')}/{self.figure.replace(' ', '_')}"


def listed_misses(path=PENDING):
    """The keys of the figures past the bound that signoff/pending lists."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SolverError(f"cannot read {path}: {error.strerror}") from None
    return {line.split()[0] for line in lines if line.startswith(MISS_PREFIX)}


def rows(expected, values):
    """One row a (session, figure) of expected, in its order; every figure must be a positive number on both
    solvers, and neither may hold a figure that is not expected."""
    result = []
    for solver in SOLVERS:
        extra = [f"{figure} of {session}" for session, figure in values[solver] if (session, figure) not in expected]
        if extra:
            raise SolverError(f"{', '.join(extra)} on {NAMES[solver]} is no figure of the check")
    for session, figure in expected:
        found = {}
        for solver in SOLVERS:
            value = values[solver].get((session, figure))
            if value is None:
                raise SolverError(f"{figure} of {session} is missing on {NAMES[solver]}")
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SolverError(f"{figure} of {session} is {value!r} on {NAMES[solver]}, not a positive number")
            found[solver] = float(value)
        result.append(Row(session, figure, found["default"], found["klu"]))
    if not result:
        raise SolverError("no figures to compare")
    return result


def gate(table, listed=frozenset()):
    """Every figure within the bound, or past it and listed; a listed key must name a figure past the bound."""
    keys = {row.key for row in table if not row.within}
    stale = sorted(set(listed) - keys)
    if stale:
        raise SolverError(f"signoff/pending lists {', '.join(stale)}, which is no figure past the bound")
    past = [row for row in table if not row.within and row.key not in listed]
    if past:
        worst = max(past, key=lambda row: abs(row.difference) / row.allowed)
        others = f"; {len(past)} figures are past their bound" if len(past) > 1 else ""
        raise SolverError(f"{worst.figure} of {worst.session} differs by {worst.difference_text()} between the "
                          f"solvers ({NAMES['default']} {worst.default:.9g} {worst.unit}, KLU {worst.klu:.9g} "
                          f"{worst.unit}), past its bound of {worst.bound_text()}{others}")


def compare(expected, values, listed=frozenset()):
    table = rows(expected, values)
    gate(table, listed)
    return table


# the sessions

@dataclass
class Session:
    label: str
    figures: list
    jobs: dict
    reads: dict


def benches(corner, out):
    """The bench as it is, on KLU, and the same bench with klu taken out of its options."""
    netlist = flow.paths(out)["extracted"]
    if not netlist.is_file():
        raise SolverError(f"{netlist} not found; `knownpad netlist` writes it")
    klu = bench.Bench.load(corner, netlist, "extracted")
    words = klu.options.split()
    if bench.SOLVER not in words:
        raise SolverError(f"the bench's options `{klu.options}` do not name {bench.SOLVER}")
    default = dataclasses.replace(klu, options=" ".join(word for word in words if word != bench.SOLVER))
    return {"default": default, "klu": klu}


def with_rusage(deck, name):
    """The deck with `rusage all` as the last line of its .control block."""
    lines = deck.splitlines(keepends=True)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise SolverError(f"deck {name} holds {len(ends)} .endc lines, not one")
    return "".join(lines[:ends[0]] + ["rusage all\n"] + lines[ends[0]:])


def out_pad(pad_bench, folder, point):
    [(_, job)] = arcs.jobs(pad_bench, [point], 1, folder)
    return job, arcs.KINDS, lambda folder, paths: arcs.measure_point(paths[0], point, pad_bench)


def enable(pad_bench, folder, point):
    [(_, job)] = oe_n.enable_jobs(pad_bench, [point], 1, folder)
    return job, oe_n.ENABLE_KINDS, lambda folder, paths: oe_n.measure_enable(paths[0], point, pad_bench)


def receiver(pad_bench, folder, point):
    [(_, job)] = pad_in.jobs(pad_bench, [point], 1, folder)
    return job, pad_in.KINDS, lambda folder, paths: pad_in.measure_point(paths[0], point, pad_bench)


def disable(pad_bench, folder, point):
    [(_, job)] = oe_n.disable_jobs(pad_bench, [point], 1, folder)
    return job, oe_n.DISABLE_KINDS, lambda folder, paths: oe_n.measure_disable(paths, point, pad_bench)


def capacitance(pad_bench, folder):
    probe, job = copycheck.capacitance_job(pad_bench, folder, flow.rest_levels(pad_bench))
    figures = [copycheck.capacitance_figure(bias) for bias in probe.bias]

    # the folder is given at the read, because plan() moves every job to a folder of its own
    def read(folder, paths):
        _, farads, _ = pincap.measure_probe(folder, probe)
        return dict(zip(figures, farads))

    return job, figures, read


def items():
    """Each item of the check as (session label, folder name, builder of its job on one bench)."""
    found = [(f"OUT to PAD at {point.slew_ns:g} ns and {point.load_pf:g} pF", f"OUT_PAD_{point.name}",
              functools.partial(out_pad, point=point)) for point in OUT_PAD_POINTS]
    found += [(f"enable at {point.slew_ns:g} ns and {point.load_pf:g} pF", f"enable_{point.name}",
               functools.partial(enable, point=point)) for point in ENABLE_POINTS]
    point = oe_n.disable_point(DISABLE_SLEW_NS)
    found.append((f"disable at {DISABLE_SLEW_NS:g} ns", f"disable_{point.name}",
                  functools.partial(disable, point=point)))
    found += [(f"PAD to IN at {point.slew_ns:g} ns and {point.load_pf:g} pF", f"PAD_IN_{point.name}",
               functools.partial(receiver, point=point)) for point in PAD_IN_POINTS]
    found.append(("PAD capacitance at both biases", "pincap_PAD", capacitance))
    return found


def run_folder(corner, out):
    return Path(out) / "runs" / f"solver_{corner.process}_{corner.temp:g}"


def plan(corner, out):
    """Every session on both solvers, rendered with `rusage all` and not run."""
    folder = run_folder(corner, out)
    solver_benches = benches(corner, out)
    planned = []
    for label, name, build in items():
        jobs, figures, reads = {}, {}, {}
        for solver in SOLVERS:
            job, figures[solver], reads[solver] = build(solver_benches[solver], folder)
            session_name = f"{solver}_{name}"
            jobs[solver] = dataclasses.replace(job, name=session_name, folder=folder / session_name,
                                               deck=with_rusage(job.deck, session_name))
        if figures["default"] != figures["klu"]:
            raise SolverError(f"{label} measures other figures on the two solvers")
        planned.append(Session(label, list(figures["klu"]), jobs, reads))
    return solver_benches, planned


def expected_figures(planned):
    return [(session.label, figure) for session in planned for figure in session.figures]


def log_seconds(text, solver, where):
    """Set-up and analysis seconds of one session's log, which must name the solver that it was meant to use."""
    named = sorted(set(SOLVER_LINE.findall(text)))
    if not named:
        raise SolverError(f"{where}: the log names no matrix solver")
    if named != [LOGGED[solver]]:
        raise SolverError(f"{where}: the log names {' and '.join(named)} as its matrix solver, not {LOGGED[solver]}")
    seconds = {}
    for label in SETUP_TIMES + (ANALYSIS_TIME,):
        found = re.findall(rf"^{re.escape(label)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise SolverError(f"{where}: the log gives '{label}' {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise SolverError(f"{where}: '{label}' is {found[0]!r}, not a number") from None
        if not (math.isfinite(value) and value >= 0):
            raise SolverError(f"{where}: '{label}' is {found[0]}")
        seconds[label] = value
    return {"setup": sum(seconds[label] for label in SETUP_TIMES), "analysis": seconds[ANALYSIS_TIME]}


def session_log(job, solver):
    path = Path(job.folder) / ngspice.LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SolverError(f"cannot read {path}: {error.strerror}") from None
    return log_seconds(text, solver, f"run folder {job.folder}")


def simulate(planned, workers):
    """Figures and set-up and analysis seconds of every session on both solvers, each in its own process."""
    results = ngspice.run_all([session.jobs[solver] for session in planned for solver in SOLVERS], workers)
    values = {solver: {} for solver in SOLVERS}
    seconds = {}
    for session in planned:
        for solver in SOLVERS:
            job = session.jobs[solver]
            seconds[session.label, solver] = session_log(job, solver)
            measured = session.reads[solver](job.folder, results[job.name])
            values[solver].update({(session.label, figure): value for figure, value in measured.items()})
    return values, seconds


# input digests

def digests(out, solver_benches, planned):
    """Each input of the check by name, with its file and SHA-256 digest."""
    copy = flow.paths(out)["extracted"]
    result = {"characterised copy": (copy.name, committed.file_digest(copy, SolverError))}
    for session in planned:
        for solver in SOLVERS:
            job = session.jobs[solver]
            result[f"deck {job.name}"] = (f"{job.name}/{ngspice.DECK}",
                                          committed.deck_digest(job, solver_benches[solver], SolverError))
    result.update(committed.kit_digests(solver_benches["klu"].corner, SolverError))
    return result


# report

def value_text(value, unit):
    return f"{value:.6f} {unit}" if unit == "ns" else f"{value:.7f} {unit}"


def report(label, table, seconds, inputs, workers, command):
    lines = [
        f"# Matrix solvers at {label}",
        "",
        f"Every deck names KLU as ngspice's matrix solver (`.option {bench.SOLVER}`). ngspice 45 has KLU built in "
        "but uses Sparse 1.3 when no solver is named. Each session below is simulated on the characterised copy "
        f"at {label} twice, once with the bench's options less `{bench.SOLVER}` (Sparse 1.3) and once with the "
        "options as they are (KLU), and each run's log must name the solver that it was meant to use. Every "
        f"figure must agree between the solvers within {BOUND_PCT:g} % or {BOUND_PS:g} ps, whichever is larger, "
        f"and every capacitance within {BOUND_PCT:g} %. The difference is KLU less Sparse 1.3, and the share "
        "is taken of the Sparse 1.3 value.",
        "",
        f"The OUT to PAD points lie at the ends of the full grid's slews ({SLEWS_NS[0]:g} and {SLEWS_NS[1]:g} ns) "
        f"and outside loads ({LOADS_PF[0]:g} and {LOADS_PF[1]:g} pF) and are simulated with the decks and time "
        "step of the characterisation. The enable is simulated at two opposite corners of the same grid, and the "
        f"disable from both driven levels at a {DISABLE_SLEW_NS:g} ns slew. The capacitance of PAD is read with "
        "the driver off at 25 % and 75 % of the PAD swing, as in the check of the characterised copy. PAD to IN "
        f"is simulated at the ends of its full grid's PAD slews ({PAD_IN_POINTS[0].slew_ns:g} and "
        f"{PAD_IN_POINTS[-1].slew_ns:g} ns) and loads on IN ({PAD_IN_POINTS[0].load_pf:g} and "
        f"{PAD_IN_POINTS[-1].load_pf:g} pF), with the decks, time step and `{pad_in.OPTION}` of its "
        "characterisation.",
        "",
        FIGURES_HEADING,
        "|---|---|---|---|---|---|---|",
    ]
    for row in table:
        lines.append(f"| {row.session} | {row.figure} | {value_text(row.default, row.unit)} "
                     f"| {value_text(row.klu, row.unit)} | {row.difference_text()} | {row.bound_text()} "
                     f"| {'yes' if row.within else 'no'} |")
    past = [row.key for row in table if not row.within]
    if past:
        lines += ["", f"{len(past)} of the {len(table)} figures are past the bound. Each must stand in "
                  f"signoff/pending under its key ({', '.join(past)}), or the command and the tests fail."]
    lines += [
        "",
        "## Sessions",
        "",
        f"Each session is one ngspice process, and {workers} ran at once. The set-up is the netlist loading, "
        "subcircuit and parameter expansion and netlist parsing, and the analysis is the total analysis time, "
        "each as `rusage all` prints it at the end of the session.",
        "",
        SESSIONS_HEADING,
        "|---|---|---|---|---|",
    ]
    sessions = list(dict.fromkeys(session for session, _ in seconds))
    totals = {(solver, part): sum(seconds[session, solver][part] for session in sessions)
              for solver in SOLVERS for part in ("setup", "analysis")}
    for session in sessions + [TOTAL]:
        cells = [totals[solver, part] if session == TOTAL else seconds[session, solver][part]
                 for solver in SOLVERS for part in ("setup", "analysis")]
        lines.append(f"| {session} | " + " | ".join(f"{cell:.1f}" for cell in cells) + " |")
    lines += [
        "",
        "## Inputs",
        "",
        "The tests simulate nothing. They read the figures above back and hold them to the bound, and they "
        "recompute the SHA-256 digest of every input below from the build, with the decks rendered again but "
        "not run. A change to the copy, to a deck, to the model library or to the kit header fails the tests "
        "until this check is run again. A deck names the netlist and the model library by absolute path, which "
        "differs between clones, so each deck is digested with both paths reduced to the file name.",
        "",
    ] + committed.digest_lines(inputs, command)
    return "\n".join(lines) + "\n"


def run(corner, out, path, workers):
    label = f"{corner.process}:{corner.temp:g}"
    command = committed.command(f"python -m knownpad.solver {path} --corner {label}", out, workers)

    solver_benches, planned = plan(corner, out)
    inputs = digests(out, solver_benches, planned)
    values, seconds = simulate(planned, workers)
    table = rows(expected_figures(planned), values)
    committed.write(path, report(label, table, seconds, inputs, workers, command))
    return table


# the report read back, with no session run

@dataclass
class Record(committed.Record):
    values: dict
    sessions: list


def _pair(path, match):
    """Both solvers' values of one figures row, by solver."""
    figure, unit = f"{match['figure']} of {match['session']}", copycheck.unit(match["figure"])
    return {solver: committed.figure_value(path, match, solver, unit, figure, f"on {NAMES[solver]}", SolverError)
            for solver in SOLVERS}


def read_report(path):
    lines, head = committed.read_record(path, TITLE, "# Matrix solvers at <corner>", MADE_BY, SolverError)
    figures = committed.table(head.path, lines, FIGURES_HEADING, FIGURE_ROW, "figures", SolverError,
                              key=lambda match: (match["session"], match["figure"]))
    sessions = committed.table(head.path, lines, SESSIONS_HEADING, SESSION_ROW, "sessions", SolverError)
    pairs = {key: _pair(head.path, match) for key, match in figures.items()}
    return Record(**vars(head), sessions=list(sessions),
                  values={solver: {key: pair[solver] for key, pair in pairs.items()} for solver in SOLVERS})


def check_digests(record, out):
    """The report's input digests against the build in out; returns the planned sessions."""
    corner = corners.parse_corners(record.label)[0]
    solver_benches, planned = plan(corner, out)
    committed.check_digests(record, digests(out, solver_benches, planned), out, SolverError)
    return planned


def check_figures(record, planned, listed=frozenset()):
    """The report's sessions and figures, which must be exactly the planned ones, held to the bound."""
    labels = [session.label for session in planned] + [TOTAL]
    missing = [label for label in labels if label not in record.sessions]
    extra = [label for label in record.sessions if label not in labels]
    if missing:
        raise SolverError(f"{record.path}: the sessions table lacks {', '.join(missing)}")
    if extra:
        raise SolverError(f"{record.path}: the sessions table holds {', '.join(extra)}, which the check does not run")
    try:
        return compare(expected_figures(planned), record.values, listed)
    except SolverError as error:
        raise SolverError(f"{record.path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knownpad.solver")
    parser.add_argument("report", type=Path)
    parser.add_argument("--corner", default="tt:25")
    parser.add_argument("--out", default=Path("build"), type=Path)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--pending", default=PENDING, type=Path)
    args = parser.parse_args(argv)
    try:
        listed = listed_misses(args.pending)
        table = run(corners.parse_corners(args.corner)[0], args.out, args.report, args.workers)

        # the report stands even when a figure misses, so the miss can be read there
        gate(table, listed)
    except flow.FLOW_ERRORS as error:
        print(f"knownpad solver: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
