"""Comparison of the measured OUT to PAD arc with the kit's Liberty tables."""

import csv
import math
import statistics
from collections.abc import Mapping
from dataclasses import dataclass, fields
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from .kit import KINDS, KitError, kit_table, read_header
from .tables import TableError, interpolate

PAD_PIN = "PAD"
RELATED_PIN = "OUT"
BOUNDS_PCT = {"extracted": 10.0, "plain": 25.0}


class ComparisonError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    netlist_class: str
    load_pf: float
    slew_ns: float
    kind: str
    value_ns: float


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


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ComparisonError(f"record {name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ComparisonError(f"record {name} is not finite ({value!r})")
    return number


def _record(item):
    names = [field.name for field in fields(Record)]
    if isinstance(item, Record):
        values = {name: getattr(item, name) for name in names}
    elif isinstance(item, Mapping):
        missing = [name for name in names if name not in item]
        if missing:
            raise ComparisonError(f"record {dict(item)!r} lacks {', '.join(missing)}")
        values = {name: item[name] for name in names}
    else:
        raise ComparisonError(f"record {item!r} is neither a Record nor a mapping")

    if values["netlist_class"] not in BOUNDS_PCT:
        raise ComparisonError(f"unknown netlist class {values['netlist_class']!r}; "
                             f"known: {', '.join(BOUNDS_PCT)}")
    if values["kind"] not in KINDS:
        raise ComparisonError(f"unknown kind {values['kind']!r}; known: {', '.join(KINDS)}")
    return Record(
        netlist_class=values["netlist_class"],
        load_pf=_finite("load_pf", values["load_pf"]),
        slew_ns=_finite("slew_ns", values["slew_ns"]),
        kind=values["kind"],
        value_ns=_finite("value_ns", values["value_ns"]))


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


def kit_reader(header_path, when):
    """The kit's PAD capacitance and a reader of its OUT to PAD tables at (kind, slew, outside load)."""
    header_path = Path(header_path)
    pad = read_header(header_path).pins.get(PAD_PIN)
    if pad is None or pad.capacitance is None:
        raise KitError(f"{header_path}: pin {PAD_PIN} has no capacitance")
    tables = {}

    def read(kind, slew_ns, load_pf):
        if kind not in tables:
            tables[kind] = kit_table(header_path, PAD_PIN, RELATED_PIN, when, kind)

        # the kit indexes total net capacitance, so the pad's own capacitance is added
        kit = _looked_up(header_path, kind, tables[kind], slew_ns, load_pf + pad.capacitance)
        if kit <= 0:
            raise ComparisonError(f"kit {kind} at slew {slew_ns:g} ns and load {load_pf:g} pF is {kit:g} ns, "
                                  "not positive")
        return kit

    return pad.capacitance, read


def compare(records, header_path, when):
    records = checked_records(records)
    header_path = Path(header_path)
    _, read = kit_reader(header_path, when)
    rows = []
    for record in records:
        kit = read(record.kind, record.slew_ns, record.load_pf)
        rows.append(Row(
            netlist_class=record.netlist_class,
            kind=record.kind,
            slew_ns=record.slew_ns,
            load_pf=record.load_pf,
            value_ns=record.value_ns,
            kit_ns=kit,
            error_pct=(record.value_ns - kit) / kit * 100.0,
            header=header_path.name,
            when=when))
    return rows


def liberty_records(lib_path, slew_ns, loads_pf, netlist_class="extracted"):
    """OUT to PAD values of a written Liberty, read at the outside load plus the file's own PAD capacitance."""
    lib_path = Path(lib_path)
    pad = read_header(lib_path).pins.get(PAD_PIN)
    if pad is None or pad.capacitance is None:
        raise KitError(f"{lib_path}: pin {PAD_PIN} has no capacitance")
    records = []
    for kind in KINDS:
        table = kit_table(lib_path, PAD_PIN, RELATED_PIN, "", kind)
        for load in loads_pf:
            value = _looked_up(lib_path, kind, table, slew_ns, load + pad.capacitance)
            records.append(Record(netlist_class, load, slew_ns, kind, value))
    return records


def median_error(rows, netlist_class):
    errors = [abs(row.error_pct) for row in rows if row.netlist_class == netlist_class]
    if not errors:
        raise ComparisonError(f"no {netlist_class} rows to take a median of")
    return statistics.median(errors)


def gate(rows, bound_pct=10.0):
    median = median_error(rows, "extracted")
    if median > bound_pct:
        raise ComparisonError(f"median error of the extracted netlist is {median:.3f} %, "
                             f"above the {bound_pct:g} % bound")
    return median


def _checked(rows):
    rows = list(rows)
    if not rows:
        raise ComparisonError("no comparison rows to write")
    return rows


# outputs

CSV_COLUMNS = ("netlist_class", "kind", "slew_ns", "load_pf", "value_ns", "kit_ns",
               "error_pct", "header", "when")


def write_csv(rows, path):
    rows = _checked(rows)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            writer.writerow([getattr(row, column) for column in CSV_COLUMNS])


def _classes(rows):
    return [name for name in BOUNDS_PCT if any(row.netlist_class == name for row in rows)]


def write_histogram_png(rows, path):
    rows = _checked(rows)
    classes = _classes(rows)

    figure = Figure(figsize=(5.0 * len(classes), 3.6))
    FigureCanvasAgg(figure)
    for position, name in enumerate(classes, start=1):
        errors = [row.error_pct for row in rows if row.netlist_class == name]
        axes = figure.add_subplot(1, len(classes), position)
        # numpy cannot split a range of a few ulps, so errors that differ by rounding alone share a 1 % bin
        low, high = min(errors), max(errors)
        if high - low < 1e-6:
            low, high = low - 0.5, high + 0.5
        axes.hist(errors, bins=math.ceil(math.sqrt(len(errors))), range=(low, high), color="tab:blue",
                  edgecolor="black")
        for bound in (-BOUNDS_PCT[name], BOUNDS_PCT[name]):
            axes.axvline(bound, color="tab:red", linestyle="--", linewidth=1.0)
        axes.set_title(f"{name} ({len(errors)} rows)")
        axes.set_xlabel("error against kit (%)")
        axes.set_ylabel("count")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def write_report_md(rows, path, run_name):
    rows = _checked(rows)
    if not str(run_name).strip():
        raise ComparisonError("the report needs the name of the run that made it")

    sources = sorted({(row.header, row.when) for row in rows})
    lines = [
        "# Kit comparison of the OUT to PAD arc",
        "",
        f"This report was written by run `{run_name}`.",
        "Every measured delay and slew is compared with the kit table of the same arc,",
        "read at the measured input slew and at the outside load plus the pad capacitance",
        "of the same header, because the kit indexes its tables by total net capacitance.",
        "The error is (measured - kit) / kit in percent.",
        "",
    ]
    for header, when in sources:
        lines.append(f"Kit values are read from `{header}` for the condition `{when}`.")
    lines += [
        "",
        "## Median error",
        "",
        "| Netlist class | Rows | Median of absolute error (%) | Bound (%) | Within bound |",
        "|---|---|---|---|---|",
    ]
    for name, bound in BOUNDS_PCT.items():
        count = sum(row.netlist_class == name for row in rows)
        if count:
            median = median_error(rows, name)
            verdict = "yes" if median <= bound else "no"
            lines.append(f"| {name} | {count} | {median:.2f} | {bound:g} | {verdict} |")
        else:
            lines.append(f"| {name} | 0 | no rows | {bound:g} | no |")
    lines += [
        "",
        "## Rows",
        "",
        "| Netlist class | Kind | Slew (ns) | Outside load (pF) | Measured (ns) | Kit (ns) | Error (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row.netlist_class} | {row.kind} | {row.slew_ns:g} | {row.load_pf:g} "
                     f"| {row.value_ns:.4f} | {row.kit_ns:.4f} | {row.error_pct:+.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")
