"""Plain sky130_fd_sc_hd inverter and buffer on the combined and older model sets against the kit's hd tables."""

import math
import re
import statistics
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from knownpad import bench, kit, measure, modelsets, ngspice, raw
from knownpad.kit import _number, _single, _text
from knownpad.corners import Corner

LIBRARY = "sky130_fd_sc_hd"
INPUT = "A"
GROUND_PORTS = ("VGND", "VNB")
POWER_PORTS = ("VPB", "VPWR")
KINDS = kit.KINDS
EDGES = ("rise", "fall")
TEMPLATE = "hd_tran.spice.j2"

BASE = Corner("tt", 25.0)
FAST = Corner("ff", -40.0)
LIBERTY = {BASE: f"{LIBRARY}__tt_025C_1v80.lib", FAST: f"{LIBRARY}__ff_n40C_1v95.lib"}
MODEL_SETS = {modelsets.VIEW_SET: kit.models, modelsets.OLDER_SET: modelsets.older_models}

# zero-based places on the kit table's own axes: the 2nd and 4th input slew, the 2nd, 3rd and 4th load
SLEW_PLACES = (1, 3)
LOAD_PLACES = (1, 2, 3)

# both input edges of a point share one transient, and each is followed by 1 ns of settling, about ten times
# the slowest output transition of the grid
START_NS = 0.2
WIDTH_NS = 1.0
SETTLED = 0.02

# a 0.5 ps step puts 17 steps across the fastest output transition of the grid (8.8 ps at ff:-40), and against
# 0.1 ps it moved no measured value by more than 0.11 %, where a 1 ps step moved them by up to 0.4 %
STEP_NS = 0.0005


TOKENS = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)
FIRST_CELL = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)


class HdCellError(kit.KitError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    output: str
    sense: str

    @property
    def tag(self):
        return self.name.removeprefix(f"{LIBRARY}__")

    @property
    def nodes(self):
        return f"{self.tag}_a", f"{self.tag}_{self.output.lower()}"


CELLS = (
    Cell(f"{LIBRARY}__inv_1", "Y", "negative_unate"),
    Cell(f"{LIBRARY}__buf_1", "X", "positive_unate"),
)


def corner_text(corner):
    return f"{corner.process}:{corner.temp:g}"


def library_dir():
    return kit.kit_dir() / "libs.ref" / LIBRARY


def liberty_path(corner):
    if corner not in LIBERTY:
        raise HdCellError(f"no kit Liberty for corner {corner_text(corner)}; known: "
                          f"{', '.join(corner_text(known) for known in LIBERTY)}")
    return library_dir() / "lib" / LIBERTY[corner]


def spice_path():
    return library_dir() / "spice" / f"{LIBRARY}.spice"


def model_path(model_set, process):
    """The model file of a set, which must hold the process's section."""
    if model_set not in MODEL_SETS:
        raise HdCellError(f"unknown model set {model_set}; known: {', '.join(MODEL_SETS)}")
    path = Path(MODEL_SETS[model_set]())
    if not path.is_file():
        raise HdCellError(f"model file {path} of set {model_set} not found")
    sections = [line.split()[1] for line in path.read_text(errors="replace").splitlines()
                if len(line.split()) == 2 and line.split()[0].lower() == ".lib"]
    if process not in sections:
        raise HdCellError(f"model file {path} has no section {process}")
    return path


# kit Liberty

@lru_cache(maxsize=4)
def _file_text(path, mtime_ns, size):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HdCellError(f"cannot read kit Liberty {path}: {error}") from None


def _cut_cell(path, text, cell):
    """The library's header and the text of one cell group. Parsing these takes milliseconds, where the whole
    file takes about 20 s."""
    first = FIRST_CELL.search(text)
    if first is None:
        raise HdCellError(f"{path}: holds no cell group")
    starts = list(re.finditer(rf'^[ \t]*cell[ \t]*\([ \t]*"?{re.escape(cell)}"?[ \t]*\)[ \t]*\{{', text, re.M))
    if not starts:
        raise HdCellError(f"{path}: no cell {cell}")
    if len(starts) > 1:
        raise HdCellError(f"{path}: {len(starts)} cells named {cell}")
    depth = 0
    for token in TOKENS.finditer(text, starts[0].start()):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return text[:first.start()], text[starts[0].start():token.end()]
    raise HdCellError(f"{path}: cell {cell} has no closing brace")


@lru_cache(maxsize=16)
def _parsed(path, mtime_ns, size, cell):
    header, group = _cut_cell(path, _file_text(path, mtime_ns, size), cell)
    try:
        library = parse_liberty(f"{header}{group}\n}}\n")
    except Exception as error:
        message = " ".join(str(error).split())
        raise HdCellError(f"{path}: cell {cell} does not parse: {message}") from None
    if library.group_name != "library":
        raise HdCellError(f"{path}: top group is {library.group_name}, not library")
    return library


def _library(path, cell):
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        raise HdCellError(f"kit Liberty {path} not found") from None
    return _parsed(str(path.resolve()), status.st_mtime_ns, status.st_size, cell)


def _named(path, group, kind, name, where):
    found = [child for child in group.get_groups(kind) if child.args and _text(path, kind, child.args[0]) == name]
    if len(found) != 1:
        raise HdCellError(f"{path}: {where} has {len(found) or 'no'} {kind} {name}")
    return found[0]


@dataclass(frozen=True)
class Header:
    path: Path
    time_ns: float
    load_pf: float
    nom_voltage: float
    nom_temperature: float
    input_pct: dict
    output_pct: dict
    slew_lower_pct: dict
    slew_upper_pct: dict
    slew_derate: float

    def levels(self):
        """Thresholds in volts by edge, on a swing from 0 V to nom_voltage."""
        scale = self.nom_voltage / 100.0
        return {edge: {"in": self.input_pct[edge] * scale, "out": self.output_pct[edge] * scale,
                       "low": self.slew_lower_pct[edge] * scale, "high": self.slew_upper_pct[edge] * scale}
                for edge in EDGES}


def read_header(path, cell=CELLS[0].name):
    path = Path(path)
    library = _library(path, cell)

    def number(key):
        return _number(path, key, _single(path, library, key, "library"))

    def share(key):
        value = number(key)
        if not 0.0 < value < 100.0:
            raise HdCellError(f"{path}: {key} is {value:g}, not a share between 0 and 100 %")
        return value

    def pair(name):
        return {edge: share(name.format(edge=edge)) for edge in EDGES}

    time_unit = _text(path, "time_unit", _single(path, library, "time_unit", "library"))
    header = Header(
        path=path,
        time_ns=kit._time_scale_ns(path, time_unit),
        load_pf=kit._load_unit_pf(path, library),
        nom_voltage=number("nom_voltage"),
        nom_temperature=number("nom_temperature"),
        input_pct=pair("input_threshold_pct_{edge}"),
        output_pct=pair("output_threshold_pct_{edge}"),
        slew_lower_pct=pair("slew_lower_threshold_pct_{edge}"),
        slew_upper_pct=pair("slew_upper_threshold_pct_{edge}"),
        slew_derate=number("slew_derate_from_library"))
    if not header.nom_voltage > 0:
        raise HdCellError(f"{path}: nom_voltage is {header.nom_voltage:g}, not above 0 V")
    if not 0.0 < header.slew_derate <= 1.0:
        raise HdCellError(f"{path}: slew_derate_from_library is {header.slew_derate:g}, not in (0, 1]")
    for edge in EDGES:
        if not header.slew_lower_pct[edge] < header.slew_upper_pct[edge]:
            raise HdCellError(f"{path}: slew thresholds of the {edge} are not in order")
    return header


def corner_header(corner):
    """The kit Liberty's header of a corner, whose nom_temperature must be the corner's."""
    header = read_header(liberty_path(corner))
    if header.nom_temperature != corner.temp:
        raise HdCellError(f"{header.path}: nom_temperature is {header.nom_temperature:g} C, "
                          f"not {corner.temp:g} C of corner {corner_text(corner)}")
    return header


@dataclass(frozen=True)
class Arc:
    cell: Cell
    slews_ns: tuple
    loads_pf: tuple
    values: dict

    def value(self, kind, slew_place, load_place):
        return float(self.values[kind][slew_place, load_place])


def _table(path, library, timing, where, kind, header):
    table, template, where = kit._lookup_table(path, library, timing, where, kind,
                                               (kit.SLEW_VARIABLE, kit.LOAD_VARIABLE))
    slews = kit._axis(path, where, table, template, "index_1")[0] * header.time_ns
    loads = kit._axis(path, where, table, template, "index_2")[0] * header.load_pf
    rows = _single(path, table, "values", where)
    rows = rows if isinstance(rows, list) else [rows]
    values = [kit._floats(path, f"{where} values", [row]) for row in rows]
    shape = (len(slews), len(loads))
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        raise HdCellError(f"{path}: {where} values are {len(values)} rows of "
                          f"{sorted({len(row) for row in values})}, not {shape[0]} rows of {shape[1]}")
    for name, axis in (("index_1", slews), ("index_2", loads)):
        if not (axis[0] > 0 and numpy.all(numpy.diff(axis) > 0)):
            raise HdCellError(f"{path}: {where} {name} is not positive and increasing: {axis.tolist()}")
    return slews, loads, numpy.array(values) * header.time_ns


def kit_arc(path, cell):
    """The kit's four tables of A to the cell's output, in ns by ns and pF; the four must share their axes."""
    path = Path(path)
    header = read_header(path, cell.name)
    library = _library(path, cell.name)
    group = _named(path, library, "cell", cell.name, "library")
    pin = _named(path, group, "pin", cell.output, f"cell {cell.name}")
    where = f"cell {cell.name} pin {cell.output}"
    direction = _text(path, f"{where} direction", _single(path, pin, "direction", where))
    if direction != "output":
        raise HdCellError(f"{path}: {where} is an {direction} pin, not an output")

    timings = [timing for timing in pin.get_groups("timing")
               if [_text(path, f"{where} related_pin", item) for item in timing.get_attributes("related_pin")]
               == [INPUT]]
    if len(timings) != 1:
        raise HdCellError(f"{path}: {where} has {len(timings) or 'no'} timing group from {INPUT}")
    timing = timings[0]
    where = f"{where} timing from {INPUT}"
    sense = _text(path, f"{where} timing_sense", _single(path, timing, "timing_sense", where))
    if sense != cell.sense:
        raise HdCellError(f"{path}: {where} is {sense}, not {cell.sense}")

    axes, values = None, {}
    for kind in KINDS:
        slews, loads, values[kind] = _table(path, library, timing, where, kind, header)
        if axes is None:
            axes = (slews, loads)
        elif not (numpy.array_equal(slews, axes[0]) and numpy.array_equal(loads, axes[1])):
            raise HdCellError(f"{path}: {where} {kind} has other axes than {KINDS[0]}")
    return Arc(cell, tuple(axes[0].tolist()), tuple(axes[1].tolist()), values)


# decks

@dataclass(frozen=True)
class Point:
    cell: Cell
    slew_ns: float
    load_pf: float
    slew_place: int
    load_place: int


def grid(arc):
    """The points of an arc on the kit table's own grid, at SLEW_PLACES by LOAD_PLACES."""
    if max(SLEW_PLACES) >= len(arc.slews_ns) or max(LOAD_PLACES) >= len(arc.loads_pf):
        raise HdCellError(f"{arc.cell.name}: table of {len(arc.slews_ns)} slews by {len(arc.loads_pf)} loads "
                          f"has no places {SLEW_PLACES} by {LOAD_PLACES}")
    return [Point(arc.cell, arc.slews_ns[i], arc.loads_pf[j], i, j) for i in SLEW_PLACES for j in LOAD_PLACES]


def ramp_ns(slew_ns, header, edge):
    """The 0 to 100 % time of a linear input edge whose library slew, the time between the slew thresholds
    times slew_derate_from_library, is slew_ns."""
    share = (header.slew_upper_pct[edge] - header.slew_lower_pct[edge]) / 100.0
    return slew_ns / header.slew_derate / share


def timing(slew_ns, header):
    rise = ramp_ns(slew_ns, header, "rise")
    fall = ramp_ns(slew_ns, header, "fall")
    fall_start = START_NS + rise + WIDTH_NS
    return {"start": START_NS, "rise": rise, "fall": fall, "width": WIDTH_NS, "fall_start": fall_start,
            "stop": fall_start + fall + WIDTH_NS}


def subckt_ports(cell):
    try:
        ports = bench.subckt_ports(spice_path(), cell.name)
    except (OSError, bench.BenchError) as error:
        raise HdCellError(f"kit SPICE {spice_path()}: {error}") from None
    expected = {INPUT, cell.output, *GROUND_PORTS, *POWER_PORTS}
    if set(ports) != expected or len(ports) != len(expected):
        raise HdCellError(f"{spice_path()}: {cell.name} has ports {' '.join(ports)}, "
                          f"not {' '.join(sorted(expected))}")
    return ports


def _port_nodes(cell):
    nodes = {INPUT: cell.nodes[0], cell.output: cell.nodes[1]}
    nodes.update({port: "vgnd" for port in GROUND_PORTS})
    nodes.update({port: "vpwr" for port in POWER_PORTS})
    return [nodes[port] for port in subckt_ports(cell)]


@dataclass
class Session:
    corner: Corner
    model_set: str
    header: Header
    arcs: dict
    runs: list
    job: ngspice.Job


def session_name(corner, model_set):
    temp = f"n{-corner.temp:g}" if corner.temp < 0 else f"{corner.temp:g}"
    return f"{corner.process}_{temp}_{model_set}"


def session(corner, model_set, folder, step_ns=STEP_NS):
    """One ngspice session holding every point of both cells at a corner on a model set; run k drives each
    cell at its own k-th point."""
    header = corner_header(corner)
    path = liberty_path(corner)
    arcs = {cell.name: kit_arc(path, cell) for cell in CELLS}
    grids = [grid(arcs[cell.name]) for cell in CELLS]

    runs = []
    for index, points in enumerate(zip(*grids)):
        cells = []
        for point in points:
            times = timing(point.slew_ns, header)
            cells.append({"cell": point.cell, "point": point, "timing": times,
                          "pulse": " ".join(f"{times[key]:.6g}n" for key in ("start", "rise", "fall", "width"))})
        stop = max(item["timing"]["stop"] for item in cells)
        runs.append({"raw": f"run{index}.raw", "stop_ns": f"{stop:.6g}", "cells": cells})

    name = session_name(corner, model_set)
    deck = bench.environment().get_template(TEMPLATE).render(
        corner=corner_text(corner), model_set=model_set, models=model_path(model_set, corner.process),
        process=corner.process, temp=f"{header.nom_temperature:g}", cells_file=spice_path(),
        supply=f"{header.nom_voltage:g}", cells=[{"cell": cell, "ports": _port_nodes(cell)} for cell in CELLS],
        runs=runs, step_ns=f"{step_ns:g}")
    return Session(corner, model_set, header, arcs, runs,
                   ngspice.Job(name, Path(folder) / name, deck, [run["raw"] for run in runs]))


# measurement

def measure_waves(time_ns, vin, vout, sense, header, fall_start_ns):
    """The four kinds of one cell from an input that rises at START_NS and falls at fall_start_ns, in ns."""
    levels = header.levels()
    settle = SETTLED * header.nom_voltage
    rest = header.nom_voltage if sense == "negative_unate" else 0.0
    for label, at, target in (("before the rising input", START_NS, rest),
                              ("before the falling input", fall_start_ns, header.nom_voltage - rest),
                              ("at the end", time_ns[-1], rest)):
        level = float(numpy.interp(at, time_ns, vout))
        if abs(level - target) > settle:
            raise HdCellError(f"output is at {level:.4g} V {label}, not settled at {target:g} V")

    values = {}
    for in_edge, after in (("rise", START_NS), ("fall", fall_start_ns)):
        out_edge = in_edge if sense == "positive_unate" else EDGES[1 - EDGES.index(in_edge)]
        edge = levels[out_edge]
        values[f"cell_{out_edge}"] = measure.delay(time_ns, vin, vout, levels[in_edge]["in"], edge["out"],
                                                   in_edge, out_edge, after)
        values[f"{out_edge}_transition"] = header.slew_derate * measure.transition(
            time_ns, vout, edge["low"], edge["high"], out_edge, after)
    for kind, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise HdCellError(f"{kind} is {value}, not a positive time")
    return values


def measure_run(path, run, header):
    vectors = [f"v({node})" for item in run["cells"] for node in item["cell"].nodes]
    try:
        waves = raw.read(path, vectors)
    except raw.RawError as error:
        raise HdCellError(f"run folder {Path(path).parent}: {error}") from None
    time_ns = waves["time"] * 1e9
    measured = {}
    for item in run["cells"]:
        cell = item["cell"]
        vin, vout = (waves[f"v({node})"] for node in cell.nodes)
        try:
            measured[cell.name] = measure_waves(time_ns, vin, vout, cell.sense, header,
                                                item["timing"]["fall_start"])
        except (HdCellError, measure.MeasureError) as error:
            raise HdCellError(f"run folder {Path(path).parent}: {Path(path).name} {cell.name}: {error}") from None
    return measured


@dataclass(frozen=True)
class Row:
    cell: str
    corner: str
    model_set: str
    kind: str
    slew_ns: float
    load_pf: float
    measured_ns: float
    kit_ns: float
    error_pct: float


def compare(found, paths):
    """Rows of one session's measured values against the kit's value at the same grid point."""
    rows = []
    for run, path in zip(found.runs, paths, strict=True):
        measured = measure_run(path, run, found.header)
        for item in run["cells"]:
            point = item["point"]
            arc = found.arcs[point.cell.name]
            for kind in KINDS:
                value = measured[point.cell.name][kind]
                reference = arc.value(kind, point.slew_place, point.load_place)
                if not reference > 0:
                    raise HdCellError(f"{found.header.path}: {point.cell.name} {kind} at {point.slew_ns:g} ns, "
                                      f"{point.load_pf:g} pF is {reference:g} ns, so it gives no relative error")
                rows.append(Row(point.cell.name, corner_text(found.corner), found.model_set, kind, point.slew_ns,
                                point.load_pf, value, reference, (value - reference) / reference * 100.0))
    return rows


def run(workers, folder, step_ns=STEP_NS):
    """Both cells at both corners on both model sets, one ngspice session each, as rows against the kit."""
    sessions = [session(corner, model_set, folder, step_ns) for corner in LIBERTY for model_set in MODEL_SETS]
    paths = ngspice.run_all([found.job for found in sessions], workers)
    rows = []
    for found in sessions:
        rows += compare(found, paths[found.job.name])
    return rows


# summary

def signed_medians(rows):
    """The median signed error in % of each (corner, model set), over both cells and every kind."""
    errors = {}
    for row in rows:
        if not math.isfinite(row.error_pct):
            raise HdCellError(f"{row.cell} {row.kind} at {row.corner} on {row.model_set} has error {row.error_pct}")
        errors.setdefault((row.corner, row.model_set), []).append(row.error_pct)
    if not errors:
        raise HdCellError("no rows to take medians of")
    return {key: statistics.median(values) for key, values in errors.items()}


def shifts(rows):
    """The change of each model set's signed median from tt:25 to ff:-40, in percentage points."""
    medians = signed_medians(rows)
    base, fast = corner_text(BASE), corner_text(FAST)
    result = {}
    for model_set in dict.fromkeys(model_set for _, model_set in medians):
        missing = [corner for corner in (base, fast) if (corner, model_set) not in medians]
        if missing:
            raise HdCellError(f"model set {model_set} has no rows at {', '.join(missing)}")
        result[model_set] = medians[fast, model_set] - medians[base, model_set]
    return result


def _ordinals(places):
    words = [{1: "1st", 2: "2nd", 3: "3rd"}.get(place + 1, f"{place + 1}th") for place in places]
    return ", ".join(words[:-1]) + f" and {words[-1]}" if len(words) > 1 else words[0]


def report_lines(rows, run_name):
    medians = signed_medians(rows)
    moved = shifts(rows)
    sets = list(moved)
    lines = [
        "## Standard cells on both model sets",
        "",
        f"Made by `{run_name}`. The plain cells {' and '.join(cell.name for cell in CELLS)} of the kit's SPICE, "
        f"without parasitics, are driven on {INPUT} by a linear ramp and loaded on their output by a capacitor at "
        f"{corner_text(BASE)} and {corner_text(FAST)}. Each corner is run once on the set that the views use "
        f"(libs.tech/{modelsets.VIEW_SET}) and once on the older set that the kit's tables follow "
        f"(libs.tech/{modelsets.OLDER_SET}). Supply, temperature and thresholds are those of the corner's kit "
        f"Liberty. The slews are the {_ordinals(SLEW_PLACES)} points of the kit table's index_1 and the loads its "
        f"{_ordinals(LOAD_PLACES)} points of index_2, so every kit value is read on its grid. The error is "
        "(simulated - kit) / kit, and the signed median is taken over both cells and all four kinds.",
        "",
        "| Corner | " + " | ".join(sets) + " |",
        "|---|" + "---|" * len(sets),
    ]
    for corner in (BASE, FAST):
        lines.append(f"| {corner_text(corner)} | "
                     + " | ".join(f"{medians[corner_text(corner), model_set]:+.2f} %" for model_set in sets) + " |")
    lines += [f"| Shift from {corner_text(BASE)} to {corner_text(FAST)} | "
              + " | ".join(f"{moved[model_set]:+.2f} points" for model_set in sets) + " |", "",
              "| Cell | Corner | Model set | Kind | Slew (ns) | Load (pF) | Simulated (ns) | Kit (ns) | Error |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell.removeprefix(f'{LIBRARY}__')} | {row.corner} | {row.model_set} | {row.kind} "
                     f"| {row.slew_ns:.6g} | {row.load_pf:.6g} | {row.measured_ns:.5f} | {row.kit_ns:.5f} "
                     f"| {row.error_pct:+.2f} % |")
    return lines
