"""The characterised copy against the unreduced extraction at one corner."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from knownpad import arcs, bench, committed, corners, flow, ngspice, pincap, reference
from knownpad.bench import node

BOUND_PCT = 0.5
COPIES = ("unreduced", "extracted")

# one OUT to PAD point, at a step fine enough that time-step noise stays well under the bound
POINT = arcs.Point(0.1, 5.0)
STEP_NS = 0.01

# PAD capacitance with the driver off, at these shares of the PAD swing
BIAS_SHARES = (0.25, 0.75)

REPORT = "netlist-reduction.md"
TIES = re.compile(r"ties under (?P<limit>\S+) ohm .*?shorted: (?P<shorted>\d+) of (?P<ties>\d+)")
MERGED = re.compile(r"MOS instances merged: (?P<before>\d+) to (?P<after>\d+)")

# the report as the tests read it back
TITLE = re.compile(r"# Reduced netlist at (?P<label>\S+)")
MADE_BY = re.compile(r"Made by `(?P<command>knownpad copycheck [^`]+)`\.")
FIGURES_HEADING = "| Figure | Unreduced | Reduced | Difference | Within bound |"
FIGURE_ROW = re.compile(r"\| (?P<figure>[^|]+?) \| (?P<unreduced>\S+) (?P<unreduced_unit>\S+) "
                        r"\| (?P<reduced>\S+) (?P<reduced_unit>\S+) \| [-+]?\d+\.\d+ % \| (?:yes|no) \|")


# a comparison error, so the command line reports it with the flow's other errors
class CopyCheckError(reference.ComparisonError):
    pass


@dataclass(frozen=True)
class Row:
    figure: str
    unreduced: float
    reduced: float

    @property
    def difference_pct(self):
        return (self.reduced - self.unreduced) / self.unreduced * 100.0


def rows(unreduced, reduced):
    """One row a figure, in the order of the unreduced copy; every figure must be a positive number on both."""
    figures = list(unreduced) + [figure for figure in reduced if figure not in unreduced]
    result = []
    for figure in figures:
        values = {}
        for copy, measured in (("unreduced", unreduced), ("reduced", reduced)):
            if figure not in measured:
                raise CopyCheckError(f"{figure} is missing from the {copy} copy")
            value = measured[figure]
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise CopyCheckError(f"{figure} is {value!r} on the {copy} copy, not a positive number")
            values[copy] = float(value)
        result.append(Row(figure, values["unreduced"], values["reduced"]))
    if not result:
        raise CopyCheckError("no figures to compare")
    return result


def gate(table, bound_pct=BOUND_PCT):
    past = [row for row in table if abs(row.difference_pct) > bound_pct]
    if past:
        worst = max(past, key=lambda row: abs(row.difference_pct))
        others = f"; {len(past)} figures are past it" if len(past) > 1 else ""
        raise CopyCheckError(f"{worst.figure} differs by {worst.difference_pct:+.3f} % between the copies "
                             f"(unreduced {worst.unreduced:.6g}, reduced {worst.reduced:.6g}), past the bound "
                             f"of {bound_pct:g} %{others}")


def compare(unreduced, reduced, bound_pct=BOUND_PCT):
    table = rows(unreduced, reduced)
    gate(table, bound_pct)
    return table


# simulation of both copies

def unit(figure):
    return "ns" if figure in arcs.KINDS else "pF"


def capacitance_figure(bias):
    return f"PAD capacitance at {float(bias):g} V"


def capacitance_job(pad_bench, folder, rest):
    low, high = pad_bench.rail("PAD", 0), pad_bench.rail("PAD", 1)
    bias = [f"{low + share * (high - low):.6g}" for share in BIAS_SHARES]
    probe = pincap.Probe("PAD", bias, f"ac_{node('PAD')}", f"{rest['PAD']:.6g}")
    return probe, pincap.job(pad_bench, [probe], rest, Path(folder) / f"pincap_PAD_{pad_bench.netlist_class}")


def session_seconds(folder):
    """Wall time of one finished session, from the write of its deck to its last output file."""
    folder = Path(folder)
    start = (folder / ngspice.DECK).stat().st_mtime
    return max(path.stat().st_mtime for path in folder.iterdir()) - start


def run_folder(corner, out):
    return Path(out) / "runs" / f"copycheck_{corner.process}_{corner.temp:g}"


def plan(corner, out):
    """Bench, transient job, capacitance probe and capacitance job of each copy, rendered and not run."""
    files, folder = flow.paths(out), run_folder(corner, out)
    missing = [str(files[copy]) for copy in COPIES if not files[copy].is_file()]
    if missing:
        raise CopyCheckError(f"{', '.join(missing)} not found; `knownpad netlist` writes both copies")

    planned = {}
    for copy in COPIES:
        pad_bench = bench.Bench.load(corner, files[copy], copy)
        [(_, transient)] = arcs.jobs(pad_bench, [POINT], 1, folder, step_ns=STEP_NS)
        probe, capacitance = capacitance_job(pad_bench, folder, flow.rest_levels(pad_bench))
        planned[copy] = (pad_bench, transient, probe, capacitance)
    return planned


def figure_names(planned):
    _, _, probe, _ = planned["unreduced"]
    return list(arcs.KINDS) + [capacitance_figure(bias) for bias in probe.bias]


def simulate(planned, workers):
    """Figures and session wall times of both copies, every session in its own ngspice process."""
    # the long transients go first, so the short AC sessions fill in behind them
    order = [planned[copy][1] for copy in COPIES] + [planned[copy][3] for copy in COPIES]
    results = ngspice.run_all(order, workers)

    values, seconds = {}, {}
    for copy, (pad_bench, transient, probe, capacitance) in planned.items():
        figures = arcs.measure_point(results[transient.name][0], POINT, pad_bench)
        _, farads, _ = pincap.measure_probe(capacitance.folder, probe)
        figures.update({capacitance_figure(bias): value for bias, value in zip(probe.bias, farads)})
        values[copy] = figures
        seconds[copy] = {"OUT to PAD point": session_seconds(transient.folder),
                         "PAD capacitance at both biases": session_seconds(capacitance.folder)}
    return values, seconds


# input digests

def digests(corner, out, planned):
    """Each input of the check by name, with its file and SHA-256 digest."""
    files = flow.paths(out)
    result = {
        "unreduced copy": (files["unreduced"].name, committed.file_digest(files["unreduced"], CopyCheckError)),
        "characterised copy": (files["extracted"].name, committed.file_digest(files["extracted"], CopyCheckError)),
    }
    for copy in COPIES:
        pad_bench, transient, _, capacitance = planned[copy]
        for job in (transient, capacitance):
            result[f"deck {job.name}"] = (f"{job.name}/{ngspice.DECK}",
                                          committed.deck_digest(job, pad_bench, CopyCheckError))
    result.update(committed.kit_digests(corner, CopyCheckError))
    return result


# report

def reduction_counts(path):
    """The reduction's counts as the copy's own first comment lines give them."""
    header = []
    with open(path) as text:
        for line in text:
            if not line.startswith("*"):
                break
            header.append(line)
    header = " ".join(header)
    ties, merged = TIES.search(header), MERGED.search(header)
    if ties is None or merged is None:
        raise CopyCheckError(f"{path} does not begin with the counts of its reduction")
    return {**ties.groupdict(), **merged.groupdict()}


def report(label, files, table, seconds, inputs, workers, command):
    counts = reduction_counts(files["extracted"])
    lines = [
        f"# Reduced netlist at {label}",
        "",
        f"Every deck includes the characterised copy {files['extracted'].name}, which is reduced from the flat "
        f"extraction {files['unreduced'].name}. According to the copy's first lines, {counts['shorted']} of "
        f"{counts['ties']} metal ties, those under {counts['limit']} ohm, are shorted, and parallel MOS instances "
        f"are merged into one instance with m set to their count, which takes {counts['before']} MOS instances "
        f"to {counts['after']}. Both copies are simulated at {label}, and every figure must agree within "
        f"{BOUND_PCT:g} %. The difference is (reduced - unreduced) / unreduced.",
        "",
        f"The OUT to PAD point has an input slew of {POINT.slew_ns:g} ns and an outside load of {POINT.load_pf:g} pF, "
        f"and is simulated with a maximum time step of {STEP_NS * 1000:g} ps. The capacitance of PAD is read "
        "with the driver off (OE_N = 1) and every other pin at rest, at each bias alone, from the lowest "
        "decade that the next decade confirms within 1 %.",
        "",
        FIGURES_HEADING,
        "|---|---|---|---|---|",
    ]
    for row in table:
        figure_unit = unit(row.figure)
        verdict = "yes" if abs(row.difference_pct) <= BOUND_PCT else "no"
        lines.append(f"| {row.figure} | {row.unreduced:.6g} {figure_unit} | {row.reduced:.6g} {figure_unit} "
                     f"| {row.difference_pct:+.3f} % | {verdict} |")
    lines += [
        "",
        "## Sessions",
        "",
        f"Each session is one ngspice process, and {workers} ran at once. Its wall time runs from the write of "
        "its deck to its last output file.",
        "",
        "| Session | Unreduced (s) | Reduced (s) |",
        "|---|---|---|",
    ]
    for session in seconds["unreduced"]:
        lines.append(f"| {session} | {seconds['unreduced'][session]:.0f} | {seconds['extracted'][session]:.0f} |")
    lines += [
        "",
        "## Inputs",
        "",
        "The tests simulate neither copy. They read the figures above back and hold them to the bound, "
        "and they recompute the SHA-256 digest of every input below from the build, with the four decks "
        "rendered again but not run. A change to either copy, to a deck, to the model library or to the kit "
        "header fails the tests until this check is run again. A deck names the netlist and the model library "
        "by absolute path, which differs between clones, so each deck is digested with both paths reduced to "
        "the file name. The model library is digested as the one file that the decks name, without the files "
        "that it includes.",
        "",
    ]
    lines += committed.digest_lines(inputs, command)
    return "\n".join(lines) + "\n"


def run(corner, out, reports, workers):
    label = f"{corner.process}:{corner.temp:g}"
    reports_option = [f"--reports {reports}"] if Path(reports) != Path("reports") else []
    command = committed.command(f"knownpad copycheck --corner {label}", out, workers, reports_option)

    planned = plan(corner, out)
    inputs = digests(corner, out, planned)
    values, seconds = simulate(planned, workers)
    table = rows(values["unreduced"], values["extracted"])
    committed.write(Path(reports) / REPORT, report(label, flow.paths(out), table, seconds, inputs, workers, command))

    # the report stands even when a figure misses, so the miss can be read there
    gate(table)
    return table


# the report read back, with no session run

@dataclass
class Record(committed.Record):
    unreduced: dict
    reduced: dict


def _value(path, match, copy):
    figure = match["figure"]
    return committed.figure_value(path, match, copy, unit(figure), figure, f"on the {copy} copy", CopyCheckError)


def read_report(path):
    lines, head = committed.read_record(path, TITLE, "# Reduced netlist at <corner>", MADE_BY, CopyCheckError)
    figures = committed.table(head.path, lines, FIGURES_HEADING, FIGURE_ROW, "figures", CopyCheckError)
    return Record(**vars(head),
                  unreduced={figure: _value(head.path, match, "unreduced") for figure, match in figures.items()},
                  reduced={figure: _value(head.path, match, "reduced") for figure, match in figures.items()})


def check_digests(record, out):
    """The report's input digests against the build in out; returns the planned sessions."""
    corner = corners.parse_corners(record.label)[0]
    planned = plan(corner, out)
    committed.check_digests(record, digests(corner, out, planned), out, CopyCheckError)
    return planned


def check_figures(record, expected):
    """The report's figures, which must be exactly the expected ones, held to the bound."""
    missing = [figure for figure in expected if figure not in record.unreduced]
    extra = [figure for figure in record.unreduced if figure not in expected]
    if missing:
        raise CopyCheckError(f"{record.path}: the figures table lacks {', '.join(missing)}")
    if extra:
        raise CopyCheckError(f"{record.path}: the figures table holds {', '.join(extra)}, "
                             "which the check does not measure")
    try:
        return compare(record.unreduced, record.reduced)
    except CopyCheckError as error:
        raise CopyCheckError(f"{record.path}: {error}") from None
