"""Junction parameters of the kit's diode and MOS models, and single-junction runs fitted to the junction law."""

import argparse
import ast
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy

from knownpad import bench, corners, junction, kit, measure, ngspice, pincap, raw

DIODES = Path("continuous/models_diodes.spice")
FETS = Path("continuous/models_fet.spice")
DECK = "junction_ac.spice.j2"
RAW_PREFIX = "ac"
SENSED = "i(vsense)"

# the combined models set scale=1.0u, so W, L and PD are read in um and AD in um2. The diode's
# area and perimeter are not scaled, and its cj and cjsw are per um2 and per um.
SCALE_M = 1e-6

# ngspice 45 reads tref as the diode's tnom, but its tlevc = 1 laws of cj, cjsw, pb and php
# refer to 27 C all the same
DIODE_REFERENCE_C = 27.0

DIODE_NUMBERS = ("mj", "pb", "mjsw", "php", "tpb", "tphp", "cta", "ctp", "tlevc")
DIODE_DENSITIES = ("cj", "cjsw")
MOS_NUMBERS = ("mjs", "pbs", "mjsws", "pbsws", "mjswgs", "pbswgs", "tpb", "tpbsw", "tpbswg",
               "tcj", "tcjsw", "tcjswg", "tnom", "tempmod", "permod")
MOS_DENSITIES = ("cjs", "cjsws", "cjswgs")
BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")

# a drain side given apart from the source side would not be read here
DRAIN_SIDE = ("cjd", "mjd", "pbd", "cjswd", "mjswd", "pbswd", "cjswgd", "mjswgd", "pbswgd")

KINDS = {"diode": ("area_um2", "perimeter_um"), "mos": ("w_um", "l_um", "ad_um2", "pd_um")}
CASE_KEYS = ("name", "device", "kind", "sense", "rated_v", "step_v")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
NAME_EQUALS = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")


class DiffusionError(Exception):
    pass


# model text

def statements(text):
    """Statements of a SPICE text, with continuation lines joined and comment lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise DiffusionError("a continuation line comes before any statement")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


@lru_cache(maxsize=16)
def _file_statements(path, stamp):
    return tuple(statements(Path(path).read_text(errors="replace")))


def file_statements(path):
    path = Path(path)
    if not path.is_file():
        raise DiffusionError(f"model file {path} not found")
    return _file_statements(str(path.resolve()), path.stat().st_mtime_ns)


def subcircuit(lines, device):
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == device.lower()]
    if len(starts) != 1:
        raise DiffusionError(f"{len(starts)} subcircuits named {device}, not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.split()[0].lower() == ".ends":
            return body
        body.append(line)
    raise DiffusionError(f"subcircuit {device} has no .ends")


def assignments(text, where):
    """Name and value text of every name = value pair, failing on anything left over or given twice."""
    found = {}
    for match in ASSIGNMENT.finditer(text):
        name = match[1].lower()
        if name in found:
            raise DiffusionError(f"{where}: {name} is given twice")
        found[name] = match[2]
    rest = ASSIGNMENT.sub(" ", text).strip()
    if rest:
        raise DiffusionError(f"{where}: garbled text {rest!r}")
    return found


def model_cards(body, kinds, device):
    cards = {}
    for line in body:
        words = line.split(None, 3)
        if words[0].lower() != ".model":
            continue
        if len(words) < 3:
            raise DiffusionError(f"{device}: model line {line!r} names no type")
        name, kind = words[1].lower(), words[2].lower()
        if kind in kinds:
            cards[name] = assignments(words[3] if len(words) > 3 else "", f"{device} model {name}")
    if not cards:
        raise DiffusionError(f"{device}: no model of type {' or '.join(kinds)}")
    return cards


def plain(card, name, where):
    if name not in card:
        raise DiffusionError(f"{where}: parameter {name} is missing")
    text = card[name]
    if not NUMBER.fullmatch(text):
        raise DiffusionError(f"{where}: parameter {name} = {text} is not a plain number")
    return float(text)


def present(card, name, where):
    if name not in card:
        raise DiffusionError(f"{where}: parameter {name} is missing")
    return card[name]


@dataclass
class ModelJunction:
    device: str
    kind: str
    model: str
    values: dict
    texts: dict

    @property
    def mj(self):
        return self.values["mj" if self.kind == "diode" else "mjs"]

    @property
    def pb(self):
        return self.values["pb" if self.kind == "diode" else "pbs"]

    @property
    def reference_c(self):
        return DIODE_REFERENCE_C if self.kind == "diode" else self.values["tnom"]

    def pb_at(self, temp_c):
        return self.pb - self.values["tpb"] * (temp_c - self.reference_c)


def diode_junction(text, device):
    where = device
    cards = model_cards(subcircuit(statements(text), device), ("d",), device)
    if len(cards) != 1:
        raise DiffusionError(f"{device}: {len(cards)} diode models, not one")
    (name, card), = cards.items()
    where = f"{device} model {name}"
    values = {key: plain(card, key, where) for key in DIODE_NUMBERS}
    if values["tlevc"] != 1:
        raise DiffusionError(f"{where}: tlevc = {values['tlevc']:g}, and only the tlevc = 1 law is known here")
    nominal = [key for key in ("tref", "tnom") if key in card]
    if len(nominal) != 1:
        raise DiffusionError(f"{where}: expected one of tref and tnom, found {nominal or 'neither'}")
    values["tref"] = plain(card, nominal[0], where)
    texts = {key: present(card, key, where) for key in DIODE_DENSITIES}
    return ModelJunction(device, "diode", name, values, texts)


def holds(card, w_um, l_um, where):
    """The standard binning rule, min <= size < max, on the scaled W and L."""
    lmin, lmax, wmin, wmax = (plain(card, key, where) for key in BIN_LIMITS)
    length, width = l_um * SCALE_M, w_um * SCALE_M
    return lmin <= length < lmax and wmin <= width < wmax


def mos_junction(text, device, w_um, l_um):
    cards = model_cards(subcircuit(statements(text), device), ("nmos", "pmos"), device)
    chosen = [name for name, card in cards.items() if holds(card, w_um, l_um, f"{device} model {name}")]
    if not chosen:
        raise DiffusionError(f"{device}: no bin holds W = {w_um:g} um, L = {l_um:g} um")
    if len(chosen) > 1:
        raise DiffusionError(f"{device}: bins {', '.join(chosen)} all hold W = {w_um:g} um, L = {l_um:g} um")
    name = chosen[0]
    card = cards[name]
    where = f"{device} model {name}"
    values = {key: plain(card, key, where) for key in MOS_NUMBERS}
    if values["tempmod"] != 0:
        raise DiffusionError(f"{where}: tempmod = {values['tempmod']:g}, and only the tempmod = 0 law is known here")
    if values["permod"] not in (0, 1):
        raise DiffusionError(f"{where}: permod = {values['permod']:g} is neither 0 nor 1")
    drain = [key for key in DRAIN_SIDE if key in card]
    if drain:
        raise DiffusionError(f"{where}: drain junction parameters {', '.join(drain)} are given apart")
    texts = {key: present(card, key, where) for key in MOS_DENSITIES}

    # the junction width is W + xw - 2 dwj, with dwj falling back on dwc and then on wint
    texts["xw"] = card.get("xw", "0")
    offsets = [key for key in ("dwj", "dwc", "wint") if key in card]
    if not offsets:
        raise DiffusionError(f"{where}: none of dwj, dwc and wint is given")
    texts["dwj"] = card[offsets[0]]
    return ModelJunction(device, "mos", name, values, texts)


# process parameters

def _section(lines, process, path):
    inside, found = False, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".lib" and len(words) == 2 and words[1] == process:
            inside = True
        elif words[0].lower() == ".endl" and inside:
            return found
        elif inside:
            found.append(line)
    raise DiffusionError(f"{path}: no section {process}")


def _parameter_statement(line, where):
    """Name and value text of each assignment of a .param statement, each value running to the next name =."""
    text = line.split(None, 1)[1] if len(line.split(None, 1)) > 1 else ""
    marks = list(NAME_EQUALS.finditer(text))
    if not marks or text[:marks[0].start()].strip():
        raise DiffusionError(f"{where}: garbled parameter statement {line!r}")
    found = []
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        value = text[mark.end():end].strip()
        if not value:
            raise DiffusionError(f"{where}: parameter {mark[1]} has no value")
        found.append((mark[1].lower(), value))
    return found


def _global_parameters(lines, where):
    depth = 0
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".param" and depth == 0:
            yield from _parameter_statement(line, where)


@lru_cache(maxsize=8)
def process_parameters(process, kit_name="sky130"):
    """Global parameters of one section of the combined model library, and the names given twice apart."""
    library = kit.models(kit_name)
    section = _section(file_statements(library), process, library)
    texts, ambiguous = {}, set()

    def add(pairs):
        for name, value in pairs:
            if name in texts and texts[name] != value:
                ambiguous.add(name)
            texts[name] = value

    for line in section:
        words = line.split()
        if words[0].lower() == ".param":
            add(_parameter_statement(line, f"{library} section {process}"))
        elif words[0].lower() == ".include":
            included = library.parent / words[1].strip("'\"")
            add(_global_parameters(file_statements(included), included))
    return texts, frozenset(ambiguous)


FUNCTIONS = {
    "gauss": lambda nominal, *_: nominal,
    "agauss": lambda nominal, *_: nominal,
    "exp": math.exp,
    "sqrt": math.sqrt,
    "log": math.log,
    "abs": abs,
}
OPERATORS = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
    ast.Pow: lambda a, b: a ** b,
}


def evaluate(text, process, kit_name="sky130", seen=()):
    """Value of a model expression at a process, with every random function at its nominal value."""
    texts, ambiguous = process_parameters(process, kit_name)
    source = text.replace("{", "(").replace("}", ")").replace("'", " ").strip().lower()
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise DiffusionError(f"expression {text!r} cannot be read") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return float(FUNCTIONS[node.func.id](*[value(argument) for argument in node.args]))
        if isinstance(node, ast.Name):
            name = node.id
            if name in seen:
                raise DiffusionError(f"parameter {name} refers to itself")
            if name in ambiguous:
                raise DiffusionError(f"parameter {name} is given twice apart in section {process}")
            if name not in texts:
                raise DiffusionError(f"parameter {name} is not defined in section {process}")
            return evaluate(texts[name], process, kit_name, seen + (name,))
        raise DiffusionError(f"expression {text!r} holds {ast.dump(node)[:60]}, which is not read here")

    result = value(tree)
    if not math.isfinite(result):
        raise DiffusionError(f"expression {text!r} is not finite")
    return result


# cases

@dataclass(frozen=True)
class Case:
    name: str
    device: str
    kind: str
    sense: str
    rated_v: float
    step_v: float
    geometry: dict = field(hash=False)

    @property
    def size_um2(self):
        return self.geometry["area_um2" if self.kind == "diode" else "ad_um2"]

    def bias(self):
        return pincap.bias_points(0.0, self.rated_v, self.step_v)


def load_cases(path):
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DiffusionError(f"{path}: {error}") from None
    entries = document.get("case")
    if set(document) != {"case"} or not isinstance(entries, list) or not entries:
        raise DiffusionError(f"{path}: expected a list of [[case]] tables and nothing else")
    cases = []
    for entry in entries:
        where = f"{path} case {entry.get('name', '?')}"
        kind = entry.get("kind")
        if kind not in KINDS:
            raise DiffusionError(f"{where}: kind must be one of {', '.join(KINDS)}, not {kind!r}")
        expected = set(CASE_KEYS) | set(KINDS[kind])
        if set(entry) != expected:
            raise DiffusionError(f"{where}: keys {sorted(set(entry) ^ expected)} are missing or unknown")
        numbers = {}
        for key in ("rated_v", "step_v") + KINDS[kind]:
            if not isinstance(entry[key], (int, float)) or isinstance(entry[key], bool) or not entry[key] > 0:
                raise DiffusionError(f"{where}: {key} must be a positive number, not {entry[key]!r}")
            numbers[key] = float(entry[key])
        if entry["sense"] not in junction.SENSES:
            raise DiffusionError(f"{where}: sense must be n or p, not {entry['sense']!r}")
        if numbers["step_v"] > pincap.MAX_STEP_V:
            raise DiffusionError(f"{where}: step {numbers['step_v']:g} V is above {pincap.MAX_STEP_V:g} V")
        geometry = {key: numbers[key] for key in KINDS[kind]}
        cases.append(Case(entry["name"], entry["device"], kind, entry["sense"], numbers["rated_v"],
                          numbers["step_v"], geometry))
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise DiffusionError(f"{path}: case names repeat")
    return cases


@lru_cache(maxsize=4)
def _model_text(path, stamp):
    return Path(path).read_text(errors="replace")


def model_text(kind, kit_name="sky130"):
    path = kit.models(kit_name).parent / (DIODES if kind == "diode" else FETS)
    if not path.is_file():
        raise DiffusionError(f"model file {path} not found")
    return _model_text(str(path.resolve()), path.stat().st_mtime_ns)


def mos_model(device, w_um, l_um, kit_name="sky130"):
    return mos_junction(model_text("mos", kit_name), device, w_um, l_um)


def model_junction(case, kit_name="sky130"):
    if case.kind == "diode":
        return diode_junction(model_text("diode", kit_name), case.device)
    return mos_model(case.device, case.geometry["w_um"], case.geometry["l_um"], kit_name)


# the model's own parts, by hand

@dataclass(frozen=True)
class Component:
    name: str
    farads: float
    m: float
    pb: float


def components(case, model, process, temp_c, kit_name="sky130"):
    """Zero-bias capacitance, grading and built-in potential of each part of the junction at one corner."""
    values = model.values
    shift = temp_c - model.reference_c

    def density(name):
        return evaluate(model.texts[name], process, kit_name)

    if case.kind == "diode":
        return [
            Component("area", density("cj") * case.geometry["area_um2"] * (1 + values["cta"] * shift),
                      values["mj"], values["pb"] - values["tpb"] * shift),
            Component("side wall", density("cjsw") * case.geometry["perimeter_um"] * (1 + values["ctp"] * shift),
                      values["mjsw"], values["php"] - values["tphp"] * shift),
        ]

    width = (case.geometry["w_um"] * SCALE_M + evaluate(model.texts["xw"], process, kit_name)
             - 2 * evaluate(model.texts["dwj"], process, kit_name))
    perimeter = case.geometry["pd_um"] * SCALE_M - (width if values["permod"] == 1 else 0.0)
    if width <= 0 or perimeter < 0:
        raise DiffusionError(f"{case.name}: junction width {width:g} m or side-wall perimeter {perimeter:g} m "
                             "is negative")
    return [
        Component("area", density("cjs") * case.geometry["ad_um2"] * SCALE_M ** 2 * (1 + values["tcj"] * shift),
                  values["mjs"], values["pbs"] - values["tpb"] * shift),
        Component("side wall", density("cjsws") * perimeter * (1 + values["tcjsw"] * shift),
                  values["mjsws"], values["pbsws"] - values["tpbsw"] * shift),
        Component("gate edge", density("cjswgs") * width * (1 + values["tcjswg"] * shift),
                  values["mjswgs"], values["pbswgs"] - values["tpbswg"] * shift),
    ]


def computed_ff(case, parts, bias):
    reverse = junction.reverse(case.sense, bias, 0.0, case.rated_v)
    return sum(part.farads * 1e15 / (1 + reverse / part.pb) ** part.m for part in parts)


def single_part(case):
    return [junction.Part("j", case.sense, case.size_um2, "um2")]


def fit_single(case, bias, farads_ff):
    return junction.fit(bias, farads_ff, single_part(case), 0.0, case.rated_v, fixed=False)


# runs

def sense_level(case):
    return 0.0 if case.sense == "n" else case.rated_v


def raw_names(case):
    return [f"{RAW_PREFIX}_{index}.raw" for index in range(len(case.bias()))]


def deck(case, corner, kit_name="sky130"):
    return bench.environment().get_template(DECK).render(
        case=case,
        corner=f"{corner.process}:{corner.temp:g}",
        models=kit.models(kit_name),
        process=corner.process,
        temp=corner.temp,
        bias=[f"{volts:.6g}" for volts in case.bias()],
        level=f"{sense_level(case):.6g}",
        frequency_low=f"{pincap.FREQUENCIES_HZ[0]:g}",
        frequency_high=f"{pincap.FREQUENCIES_HZ[-1]:g}",
        raw_prefix=RAW_PREFIX,
    )


def job_name(case, corner):
    return f"{case.name}_{corner.process}_{corner.temp:g}".replace("-", "m")


def job(case, corner, folder, kit_name="sky130"):
    name = job_name(case, corner)
    return ngspice.Job(name, Path(folder) / name, deck(case, corner, kit_name), raw_names(case))


def measured_ff(case, folder):
    """Capacitance at each bias point, read at the lowest decade that the next one confirms."""
    bias = case.bias()
    values = []
    for name, volts in zip(raw_names(case), bias):

        # the sensed source takes the junction current into its positive node
        farads, _ = pincap.point_capacitance(Path(folder) / name, SENSED, 1.0, f"{case.name} at {volts:g} V")
        values.append(farads * 1e15)
    return numpy.asarray(bias), numpy.asarray(values)


@dataclass
class Result:
    case: str
    corner: corners.Corner
    m: float
    m_error: float
    phi: float
    phi_error: float
    mj: float
    pb: float
    rms_ff: float
    notes: list
    bias: numpy.ndarray
    values_ff: numpy.ndarray

    @property
    def m_miss(self):
        return self.m - self.mj

    @property
    def phi_miss(self):
        return self.phi - self.pb


def result(case, corner, folder, kit_name="sky130"):
    model = model_junction(case, kit_name)
    bias, values = measured_ff(case, folder)
    found = fit_single(case, bias, values)
    return Result(case.name, corner, found.parameter("j m"), found.error("j m"), found.parameter("j phi"),
                  found.error("j phi"), model.mj, model.pb_at(corner.temp), found.rms_ff, found.separation,
                  bias, values)


def run_case(case, corner, folder, kit_name="sky130"):
    planned = job(case, corner, folder, kit_name)
    ngspice.run(planned)
    return result(case, corner, planned.folder, kit_name)


def run_cases(cases, corners, folder, workers, kit_name="sky130"):
    planned = [(case, corner, job(case, corner, folder, kit_name)) for case in cases for corner in corners]
    ngspice.run_all([item[2] for item in planned], workers)
    return [result(case, corner, item.folder, kit_name) for case, corner, item in planned]


def table(results):
    lines = ["| Case | Corner | m | phi (V) | Model mj | Model pb(T) (V) | m error | phi error (V) |",
             "|---|---|---|---|---|---|---|---|"]
    for item in results:
        lines.append(f"| {item.case} | {item.corner.process}:{item.corner.temp:g} "
                     f"| {item.m:.4f} ± {item.m_error:.1e} | {item.phi:.4f} ± {item.phi_error:.1e} "
                     f"| {item.mj:.4f} | {item.pb:.4f} | {item.m_miss:+.4f} | {item.phi_miss:+.4f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knownpad.diffusion",
                                     description="fit the junction law to single-junction cases")
    parser.add_argument("cases")
    parser.add_argument("--corners", default="tt:25,ss:125,ff:-40")
    parser.add_argument("--folder", default="build/single_junctions")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        results = run_cases(load_cases(arguments.cases), corners.parse_corners(arguments.corners),
                          arguments.folder, arguments.workers)
    except (DiffusionError, kit.KitError, ngspice.SimulationError, raw.RawError, measure.MeasureError,
            pincap.PinCapError, junction.JunctionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
