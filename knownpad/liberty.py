"""Liberty view of the pad in its configured mode."""

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import jinja2

from knownpad import kit

TEMPLATES = Path(__file__).with_name("templates")
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}

# functions in the configured mode; the mode pins are tied, so they appear in none
FUNCTIONS = {
    "PAD": ("OUT", "OE_N"),
    "IN": ("PAD", None),
    "IN_H": ("PAD", None),
    "TIE_HI_ESD": ("1", None),
    "TIE_LO_ESD": ("0", None),
}


class LibertyError(Exception):
    pass


@dataclass
class Arc:
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: list


@dataclass
class PinView:
    name: str
    direction: str
    related_power_pin: str
    related_ground_pin: str
    capacitance: float | None = None
    function: str | None = None
    three_state: str | None = None
    is_pad: bool = False
    max_capacitance: float | None = None
    arcs: list = field(default_factory=list)


def pininfo(schematic_path, cell=kit.PAD):
    """Port directions from the *.PININFO lines of the cell."""
    directions = {}
    inside = False
    for line in Path(schematic_path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
        elif inside and words[0].upper() == "*.PININFO":
            for entry in words[1:]:
                name, _, code = entry.rpartition(":")
                if code not in DIRECTIONS:
                    raise LibertyError(f"{schematic_path}: unknown PININFO direction in {entry}")
                directions[name] = DIRECTIONS[code]
        elif inside and words[0].upper() == ".ENDS":
            break
    if not directions:
        raise LibertyError(f"{schematic_path}: no PININFO lines for {cell}")
    return directions


def number(value):
    return f"{value:.6g}"


def library_name(corner):
    temp = f"{corner.temp:g}".replace("-", "n")
    return f"knownpad__top_gpiov2_{corner.process}_{temp}"


def file_name(corner):
    return library_name(corner) + ".lib"


def load_index(loads, pad_capacitance):
    """index_2 as the exact decimal sum of each outside load and the printed capacitance of PAD."""
    printed = Decimal(number(pad_capacitance))
    return [format(Decimal(number(load)) + printed, "f") for load in loads]


def _rows(grid, kind):
    return ['"' + ", ".join(number(value) for value in row) + '"' for row in grid.table(kind)]


def load_arc(grid, pad_capacitance, prefix, related_pin, timing_type, timing_sense):
    """Tables of input slew by the net total (outside load plus the capacitance of PAD)."""
    name = f"{prefix}_{len(grid.slews)}x{len(grid.loads)}"
    template = {"name": name, "index_1": [number(s) for s in grid.slews],
                "index_2": load_index(grid.loads, pad_capacitance)}
    tables = [{"kind": kind, "template": name, "rows": _rows(grid, kind)}
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    return template, Arc(related_pin, timing_type, timing_sense, tables)


def out_pad_arc(grid, pad_capacitance):
    return load_arc(grid, pad_capacitance, "out_pad", "OUT", "combinational", "positive_unate")


def enable_arc(grid, pad_capacitance):
    return load_arc(grid, pad_capacitance, "oe_n_enable", "OE_N", "three_state_enable", "negative_unate")


def pad_in_arc(grid):
    """Tables of PAD slew by the load on IN, which has no capacitance of its own in the file."""
    name = f"pad_in_{len(grid.slews)}x{len(grid.loads)}"
    template = {"name": name, "index_1": [number(s) for s in grid.slews],
                "index_2": [number(load) for load in grid.loads]}
    tables = [{"kind": kind, "template": name, "rows": _rows(grid, kind)}
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    return template, Arc("PAD", "combinational", "positive_unate", tables)


def disable_arc(grid):
    """Delays on OE_N slew alone. PAD is held by an ideal source in the disable bench, so it does not move,
    and the transitions are scalar zeros that no check judges; OpenSTA warns without them."""
    if len(grid.loads) != 1:
        raise LibertyError(f"the disable has no load axis, but its grid holds {len(grid.loads)} loads")
    name = f"oe_n_disable_{len(grid.slews)}"
    template = {"name": name, "index_1": [number(s) for s in grid.slews], "index_2": None}
    tables = []
    for kind, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        tables.append({"kind": kind, "template": name,
                       "rows": ['"' + ", ".join(number(value) for value in grid.table(kind)[:, 0]) + '"']})
        tables.append({"kind": transition, "template": "scalar", "rows": ['"0"']})
    return template, Arc("OE_N", "three_state_disable", "positive_unate", tables)


def views(header, directions, capacitances, arcs, supplies, max_capacitances=None):
    pins = []
    pg_pins = []
    for name in directions:
        if name in supplies:
            entry = header.pg_pins.get(name)
            if entry is None:
                raise LibertyError(f"supply port {name} has no pg_pin in {header.path.name}")
            pg_pins.append(entry)
            continue
        entry = header.pins.get(name)
        if entry is None:
            raise LibertyError(f"port {name} has no pin group in {header.path.name}")
        view = PinView(name, directions[name], entry.related_power_pin, entry.related_ground_pin)
        view.capacitance = capacitances.get(name)
        if name in FUNCTIONS:
            view.function, view.three_state = FUNCTIONS[name]
        view.is_pad = name == "PAD"
        view.arcs = arcs.get(name, [])
        view.max_capacitance = (max_capacitances or {}).get(name)
        if view.direction in ("input", "inout") and view.capacitance is None:
            raise LibertyError(f"{view.direction} {name} has no measured capacitance")
        pins.append(view)
    return pins, pg_pins


def render(corner, header, netlist_path, netlist_class, directions, capacitances, grid, area, enable=None,
           disable=None, pad_in=None):
    """The Liberty text; every number is a measured value except the header, the area and the disable's
    scalar transitions."""
    supplies = kit.supplies(header)
    if "PAD" not in capacitances:
        raise LibertyError("PAD has no measured capacitance")

    # round PAD to its printed value first, so index_2 is built from the number written under the pin
    capacitances = {**capacitances, "PAD": float(number(capacitances["PAD"]))}
    templates, arcs = [], {}
    made = []
    if grid is not None:
        made.append(out_pad_arc(grid, capacitances["PAD"]))
    if enable is not None:
        made.append(enable_arc(enable, capacitances["PAD"]))
    if disable is not None:
        made.append(disable_arc(disable))
    for template, arc in made:
        templates.append(template)
        arcs.setdefault("PAD", []).append(arc)

    # IN may drive up to the largest load characterised
    max_capacitances = {}
    if pad_in is not None:
        template, arc = pad_in_arc(pad_in)
        templates.append(template)
        arcs["IN"] = [arc]
        max_capacitances["IN"] = max(pad_in.loads)
    pins, pg_pins = views(header, directions, capacitances, arcs, supplies, max_capacitances)
    vccd = supplies["VCCD"]
    conditions = f"{corner.process}_{corner.temp:g}C_{vccd:g}v".replace("-", "n").replace(".", "p")

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["num"] = number
    return env.get_template("liberty.lib.j2").render(
        library=library_name(corner), cell=kit.PAD, corner=f"{corner.process}:{corner.temp:g}",
        netlist_name=Path(netlist_path).name, netlist_class=netlist_class, header=header,
        temperature=corner.temp, voltage=vccd, voltage_map=dict(header.voltage_map),
        conditions=conditions, templates=templates, area=area, pg_pins=pg_pins, pins=pins,
        disable=disable is not None, pad_in=pad_in is not None)


def lef_area(cell=kit.PAD):
    lef = kit.kit_dir() / "libs.ref/sky130_fd_io/lef/sky130_fd_io.lef"
    text = lef.read_text()
    found = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if found is None:
        raise LibertyError(f"{lef}: no SIZE for {cell}")
    return float(found.group(1)) * float(found.group(2))


def add_capacitances(text, capacitances):
    """A written Liberty with the capacitance of each named pin added where the writer places it; a pin that is
    missing, that has a capacitance already or that is no input or inout is refused."""
    lines = text.splitlines(keepends=True)
    for name, value in capacitances.items():
        heads = [index for index, line in enumerate(lines) if line.strip() == f'pin ("{name}") {{']
        if len(heads) != 1:
            raise LibertyError(f"pin {name} has {len(heads)} pin groups, not one")
        end = next((index for index in range(heads[0] + 1, len(lines)) if lines[index].strip() == "}"), None)
        if end is None:
            raise LibertyError(f"the pin group of {name} is not closed")
        body = [line.strip() for line in lines[heads[0] + 1:end]]
        direction = next((line for line in body if line.startswith("direction :")), None)
        if direction not in ("direction : input;", "direction : inout;"):
            raise LibertyError(f"pin {name} is no input or inout ({direction or 'no direction'})")
        if any(line.startswith("capacitance :") for line in body):
            raise LibertyError(f"pin {name} has a capacitance already")
        ground = [offset for offset, line in enumerate(body) if line.startswith("related_ground_pin :")]
        if len(ground) != 1:
            raise LibertyError(f"pin {name} has {len(ground)} related_ground_pin lines, not one")
        place = heads[0] + 1 + ground[0] + 1
        if lines[place].strip() == "is_pad : true;":
            place += 1
        lines.insert(place, f"      capacitance : {number(value)};\n")
    return "".join(lines)
