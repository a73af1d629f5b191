"""Comparison of the measured PAD arcs with the kit's Liberty tables, for each arc type apart."""

import csv
import math
import statistics
from collections.abc import Mapping
from dataclasses import dataclass, fields
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from .bench import INPUT_WHEN, MODE_WHEN, OE_N_WHEN
from .kit import KINDS, KitError, kit_curve, kit_table, read_header
from .tables import TableError, interpolate, interpolate_curve

PAD_PIN = "PAD"
BOUNDS_PCT = {"extracted": 10.0, "plain": 25.0}


@dataclass(frozen=True)
class KitGroup:
    related_pin: str
    timing_type: str | None
    when: str
    kinds: tuple
    pin: str = PAD_PIN


# the arc types of the configured mode, in the order of the reports. A table on PAD is indexed by the net
# total, the outside load plus PAD's capacitance; the table on IN by the load on IN alone
KIT_GROUPS = {
    "OUT-PAD": KitGroup("OUT", "combinational", MODE_WHEN, KINDS),
    "enable": KitGroup("OE_N", "three_state_enable", OE_N_WHEN, KINDS),
    "disable": KitGroup("OE_N", "three_state_disable", OE_N_WHEN, ("cell_rise", "cell_fall")),
    "PAD-IN": KitGroup("PAD", "combinational", INPUT_WHEN, KINDS, pin="IN"),
}


class ComparisonError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    netlist_class: str
    load_pf: float
    slew_ns: float
    kind: str
    value_ns: float
    arc: str = "OUT-PAD"


@dataclass(frozen=True)
class Row:
    netlist_class: str
    kind: str
    slew_ns: float
    load_pf: float
    value_ns: float
    kit_ns: float
    error_pct: float
    header: str
    when: str
    arc: str = "OUT-PAD"


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ComparisonError(f"record {name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ComparisonError(f"record {name} is not finite ({value!r})")
    return number


def _record(item):
    # records of OUT to PAD alone were written before the OE_N arcs, so a record without arc is of OUT to PAD
    names = [field.name for field in fields(Record) if field.name != "arc"]
    if isinstance(item, Record):
        values = {name: getattr(item, name) for name in names + ["arc"]}
    elif isinstance(item, Mapping):
        missing = [name for name in names if name not in item]
        if missing:
            raise ComparisonError(f"record {dict(item)!r} lacks {', '.join(missing)}")
        values = {name: item[name] for name in names}
        values["arc"] = item.get("arc", "OUT-PAD")
    else:
        raise ComparisonError(f"record {item!r} is neither a Record nor a mapping")

    if values["netlist_class"] not in BOUNDS_PCT:
        raise ComparisonError(f"unknown netlist class {values['netlist_class']!r}; "
                             f"known: {', '.join(BOUNDS_PCT)}")
    if values["arc"] not in KIT_GROUPS:
        raise ComparisonError(f"unknown arc {values['arc']!r}; known: {', '.join(KIT_GROUPS)}")
    kinds = KIT_GROUPS[values["arc"]].kinds
    if values["kind"] not in kinds:
        raise ComparisonError(f"unknown kind {values['kind']!r} of arc {values['arc']}; known: {', '.join(kinds)}")
    return Record(
        netlist_class=values["netlist_class"],
        load_pf=_finite("load_pf", values["load_pf"]),
        slew_ns=_finite("slew_ns", values["slew_ns"]),
        kind=values["kind"],
        value_ns=_finite("value_ns", values["value_ns"]),
        arc=values["arc"])


def _looked_up(path, kind, table, slew_ns, load_pf):
    try:
        return interpolate(table, slew_ns, load_pf)
    except TableError as error:
        raise TableError(f"{path}: {kind}: {error}") from None


def checked_records(items):
    records = [_record(item) for item in items]
    if not records:
        raise ComparisonError("no measured records to compare with the kit")
    return records


def kit_reader(header_path, group=KIT_GROUPS["OUT-PAD"]):
    """The kit's PAD capacitance and a reader of one arc type's tables at (kind, slew, outside load)."""
    header_path = Path(header_path)
    pad = read_header(header_path).pins.get(PAD_PIN)
    if pad is None or pad.capacitance is None:
        raise KitError(f"{header_path}: pin {PAD_PIN} has no capacitance")
    tables = {}
    added = pad.capacitance if group.pin == PAD_PIN else 0.0

    def read(kind, slew_ns, load_pf):
        if kind not in tables:
            tables[kind] = kit_table(header_path, group.pin, group.related_pin, group.when, kind,
                                     timing_type=group.timing_type)

        # the kit indexes total net capacitance, so the pad's own capacitance is added on PAD
        kit = _looked_up(header_path, kind, tables[kind], slew_ns, load_pf + added)
        if kit <= 0:
            raise ComparisonError(f"kit {kind} at slew {slew_ns:g} ns and load {load_pf:g} pF is {kit:g} ns, "
                                  "not positive")
        return kit

    return pad.capacitance, read


def compare(records, header_path, groups=KIT_GROUPS):
    """Each record against the kit's table of its arc type; groups maps an arc type to its kit group."""
    records = checked_records(records)
    header_path = Path(header_path)
    readers = {}
    rows = []
    for record in records:
        if record.arc not in groups:
            raise ComparisonError(f"no kit group for arc {record.arc}")
        if record.arc not in readers:
            readers[record.arc] = kit_reader(header_path, groups[record.arc])[1]
        kit = readers[record.arc](record.kind, record.slew_ns, record.load_pf)
        rows.append(Row(
            netlist_class=record.netlist_class,
            kind=record.kind,
            slew_ns=record.slew_ns,
            load_pf=record.load_pf,
            value_ns=record.value_ns,
            kit_ns=kit,
            error_pct=(record.value_ns - kit) / kit * 100.0,
            header=header_path.name,
            when=groups[record.arc].when,
            arc=record.arc))
    return rows


def liberty_records(lib_path, slew_ns, loads_pf, netlist_class="extracted", arc="OUT-PAD"):
    """One arc type's values in a written Liberty, read at the outside load plus the file's own PAD capacitance
    on PAD, and at the load on IN for PAD to IN.

    The disable has no load axis, so its one value per slew stands at every load, where the kit's own
    disable tables do change with load.
    """
    lib_path = Path(lib_path)
    pad = read_header(lib_path).pins.get(PAD_PIN)
    if pad is None or pad.capacitance is None:
        raise KitError(f"{lib_path}: pin {PAD_PIN} has no capacitance")
    group = KIT_GROUPS[arc]
    added = pad.capacitance if group.pin == PAD_PIN else 0.0
    records = []
    for kind in group.kinds:
        if arc == "disable":
            curve = kit_curve(lib_path, PAD_PIN, group.related_pin, "", kind, group.timing_type)
            try:
                value = interpolate_curve(curve, slew_ns)
            except TableError as error:
                raise TableError(f"{lib_path}: {kind}: {error}") from None
            records += [Record(netlist_class, load, slew_ns, kind, value, arc) for load in loads_pf]
            continue
        table = kit_table(lib_path, group.pin, group.related_pin, "", kind, timing_type=group.timing_type)
        for load in loads_pf:
            value = _looked_up(lib_path, kind, table, slew_ns, load + added)
            records.append(Record(netlist_class, load, slew_ns, kind, value, arc))
    return records


def arcs_of(rows):
    return [arc for arc in KIT_GROUPS if any(row.arc == arc for row in rows)]


def median_error(rows, netlist_class, arc=None):
    errors = [abs(row.error_pct) for row in rows
              if row.netlist_class == netlist_class and (arc is None or row.arc == arc)]
    if not errors:
        label = netlist_class if arc is None else f"{netlist_class} {arc}"
        raise ComparisonError(f"no {label} rows to take a median of")
    return statistics.median(errors)


def medians(rows, netlist_class="extracted"):
    return {arc: median_error(rows, netlist_class, arc) for arc in arcs_of(rows)}


def gate(rows, bound_pct=BOUNDS_PCT["extracted"], bounds=None):
    """Each arc type's median of the extracted netlist within its bound, bound_pct unless bounds names the arc
    type; returns the medians by arc type."""
    found = medians(rows, "extracted")
    if not found:
        raise ComparisonError("no extracted rows to take a median of")
    bounds = {arc: (bounds or {}).get(arc, bound_pct) for arc in found}
    missed = [f"{arc} {median:.3f} % (bound {bounds[arc]:.4g} %)" for arc, median in found.items()
              if median > bounds[arc]]
    if missed:
        raise ComparisonError(f"median error of the extracted netlist is above its bound for {', '.join(missed)}")
    return found


def _checked(rows):
    rows = list(rows)
    if not rows:
        raise ComparisonError("no comparison rows to write")
    return rows


# outputs

CSV_COLUMNS = ("arc", "netlist_class", "kind", "slew_ns", "load_pf", "value_ns", "kit_ns",
               "error_pct", "header", "when", "models")


def write_csv(rows, path, models):
    """The rows, each with the name of the model set that measured it."""
    rows = _checked(rows)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            writer.writerow([getattr(row, column) for column in CSV_COLUMNS[:-1]] + [models])


def _classes(rows):
    return [name for name in BOUNDS_PCT if any(row.netlist_class == name for row in rows)]


def write_histogram_png(rows, path):
    """One histogram for each arc type (rows of the figure) and netlist class (columns)."""
    rows = _checked(rows)
    classes = _classes(rows)
    arcs = arcs_of(rows)

    figure = Figure(figsize=(5.0 * len(classes), 3.6 * len(arcs)))
    FigureCanvasAgg(figure)
    for line, arc in enumerate(arcs):
        for column, name in enumerate(classes, start=1):
            errors = [row.error_pct for row in rows if row.netlist_class == name and row.arc == arc]
            axes = figure.add_subplot(len(arcs), len(classes), line * len(classes) + column)
            if not errors:
                axes.set_title(f"{arc}, {name} (no rows)")
                axes.set_axis_off()
                continue
            # numpy cannot split a range of a few ulps, so errors that differ by rounding alone share a 1 % bin
            low, high = min(errors), max(errors)
            if high - low < 1e-6:
                low, high = low - 0.5, high + 0.5
            axes.hist(errors, bins=math.ceil(math.sqrt(len(errors))), range=(low, high), color="tab:blue",
                      edgecolor="black")
            for bound in (-BOUNDS_PCT[name], BOUNDS_PCT[name]):
                axes.axvline(bound, color="tab:red", linestyle="--", linewidth=1.0)
            axes.set_title(f"{arc}, {name} ({len(errors)} rows)")
            axes.set_xlabel("error against kit (%)")
            axes.set_ylabel("count")
            axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    figure.tight_layout()
    figure.savefig(path, dpi=120)


ARC_TITLES = {"OUT-PAD": "OUT to PAD", "enable": "OE_N to PAD, three_state_enable",
              "disable": "OE_N to PAD, three_state_disable", "PAD-IN": "PAD to IN"}


def write_report_md(rows, path, run_name, models, bounds=None):
    """The report of one comparison on the model library models. bounds holds the extracted bound of each arc
    type where the comparison judges its set; a study of another set gives none, and is judged by nothing."""
    rows = _checked(rows)
    if not str(run_name).strip():
        raise ComparisonError("the report needs the name of the run that made it")

    sources = sorted({(row.header, row.when) for row in rows})
    lines = [
        "# Kit comparison of the pad's arcs",
        "",
        f"This report was written by run `{run_name}` on the models of `{models}`.",
        "Every measured delay and slew is compared with the kit table of the same arc type,",
        "read at the measured input slew and at the outside load plus the pad capacitance",
        "of the same header, because the kit indexes its tables by total net capacitance.",
    ]
    if any(row.arc == "disable" for row in rows):
        lines += ["The disable has no load axis, so its one value for each slew is compared with the kit's",
                  "disable table at every load."]
    if any(row.arc == "PAD-IN" for row in rows):
        lines += ["PAD to IN is read at the load on IN alone, which the kit's table of IN indexes."]
    lines += ["The error is (measured - kit) / kit in percent.", ""]
    for header, when in sources:
        lines.append(f"Kit values are read from `{header}` for the condition `{when}`.")
    if bounds is None:
        lines += ["These models make no view, so no median below is judged. The bounds are those that the views'",
                  "own models are held to at a corner without a measured model-set shift."]
    lines += [
        "",
        "## Median error",
        "",
        "| Arc | Netlist class | Rows | Median of absolute error (%) | Signed median (%) | Bound (%) | Within bound |",
        "|---|---|---|---|---|---|---|",
    ]
    for arc in arcs_of(rows):
        for name, bound in BOUNDS_PCT.items():
            if name == "extracted" and bounds is not None:
                bound = bounds.get(arc, bound)
            count = sum(row.netlist_class == name and row.arc == arc for row in rows)
            if count:
                median = median_error(rows, name, arc)
                signed = statistics.median(row.error_pct for row in rows if row.netlist_class == name and row.arc == arc)
                verdict = "yes" if median <= bound else "no"
                lines.append(f"| {arc} | {name} | {count} | {median:.2f} | {signed:+.2f} | {bound:.3g} | {verdict} |")
            else:
                lines.append(f"| {arc} | {name} | 0 | no rows | | {bound:.3g} | no |")
    for arc in arcs_of(rows):
        load = "Load on IN" if KIT_GROUPS[arc].pin != PAD_PIN else "Outside load"
        lines += [
            "",
            f"## {ARC_TITLES[arc]}",
            "",
            f"| Netlist class | Kind | Slew (ns) | {load} (pF) | Measured (ns) | Kit (ns) | Error (%) |",
            "|---|---|---|---|---|---|---|",
        ]
        for row in rows:
            if row.arc == arc:
                lines.append(f"| {row.netlist_class} | {row.kind} | {row.slew_ns:g} | {row.load_pf:g} "
                             f"| {row.value_ns:.4f} | {row.kit_ns:.4f} | {row.error_pct:+.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")
