"""Kit paths, the header of the kit's Liberty for the pad and its timing tables."""

import math
import os
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from knownpad.tables import Curve, Table, TableError

PAD = "sky130_fd_io__top_gpiov2"
KITS = {"sky130": "sky130A"}

SUPPLIES = ("VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSWITCH",
            "VSSA", "VSSD", "VSSIO", "VSSIO_Q")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

TIME_SCALE_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
LOAD_SCALE_PF = {"ff": 1e-3, "pf": 1.0}
WRITTEN_DIGITS = 6


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir(kit="sky130"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit}; known: {', '.join(KITS)}")
    path = pdk_root() / KITS[kit]
    if not path.is_dir():
        raise KitError(f"kit {kit} not found at {path}")
    return path


def kit_spice(kit="sky130"):
    return kit_dir(kit) / "libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"


def models(kit="sky130"):
    return kit_dir(kit) / "libs.tech/combined/sky130.lib.spice"


def liberty_dir(pad=PAD, kit="sky130"):
    library = pad.split("__")[0]
    return kit_dir(kit) / "libs.ref" / library / "lib"


# header contents

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    related_power_pin: str
    related_ground_pin: str
    capacitance: float | None


@dataclass(frozen=True)
class PgPin:
    name: str
    voltage_name: str
    pg_type: str


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    temperature: float
    voltage: float


@dataclass(frozen=True)
class KitHeader:
    path: Path
    library: str
    cell: str
    time_unit: str
    capacitive_load_unit: float
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    zstate_leak_threshold_pct: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    voltage_map: dict
    operating_conditions: OperatingConditions
    pins: dict
    pg_pins: dict


@lru_cache(maxsize=8)
def _parsed(path, mtime_ns, size):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read Liberty {path}: {error}") from None
    try:
        return parse_liberty(text)
    except Exception as error:
        message = " ".join(str(error).split())
        raise KitError(f"Liberty {path} does not parse: {message}") from None


def _library(path):
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        raise KitError(f"Liberty {path} not found") from None
    library = _parsed(str(path.resolve()), status.st_mtime_ns, status.st_size)
    if library.group_name != "library":
        raise KitError(f"{path}: top group is {library.group_name}, not library")
    return library


def _text(path, where, value):
    if isinstance(value, EscapedString):
        value = value.value
    if isinstance(value, str) and value.strip():
        return value.strip()
    raise KitError(f"{path}: {where} is not a name ({value!r})")


def _number(path, where, value):
    if isinstance(value, EscapedString):
        value = value.value
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        number = float(value)
    else:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise KitError(f"{path}: {where} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise KitError(f"{path}: {where} is not finite ({value!r})")
    return number


def _single(path, group, key, where):
    values = group.get_attributes(key)
    if not values:
        raise KitError(f"{path}: {where} has no {key}")
    if len(values) > 1:
        raise KitError(f"{path}: {where} has {len(values)} {key} attributes")
    return values[0]


def _unit(path, value, key):
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return _text(path, key, value)


def _time_scale_ns(path, time_unit):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([a-z]+)", time_unit.lower())
    if match is None or match[2] not in TIME_SCALE_NS:
        raise KitError(f"{path}: time_unit {time_unit!r} is not understood")
    return float(match[1]) * TIME_SCALE_NS[match[2]]


def _load_unit_pf(path, library):
    value = _single(path, library, "capacitive_load_unit", "library")
    if not isinstance(value, list) or len(value) != 2:
        raise KitError(f"{path}: capacitive_load_unit is garbled ({value!r})")
    scale = _number(path, "capacitive_load_unit", value[0])
    unit = _text(path, "capacitive_load_unit", value[1]).lower()
    if unit not in LOAD_SCALE_PF:
        raise KitError(f"{path}: capacitive_load_unit {unit!r} is not understood")
    return scale * LOAD_SCALE_PF[unit]


def _cell(path, library, pad):
    cells = [group for group in library.get_groups("cell")
             if group.args and _text(path, "cell name", group.args[0]) == pad]
    if not cells:
        raise KitError(f"{path}: no cell {pad}")
    if len(cells) > 1:
        raise KitError(f"{path}: {len(cells)} cells named {pad}")
    return cells[0]


def _pin_groups(cell):
    groups = list(cell.get_groups("pin"))
    for bus in cell.get_groups("bus"):
        groups.extend(bus.get_groups("pin"))
    return groups


def _pin(path, cell, name):
    found = [group for group in _pin_groups(cell)
             if group.args and _text(path, "pin name", group.args[0]) == name]
    if not found:
        raise KitError(f"{path}: no pin {name}")
    if len(found) > 1:
        raise KitError(f"{path}: {len(found)} pins named {name}")
    return found[0]


def read_header(path, pad=PAD):
    path = Path(path)
    library = _library(path)
    if not library.args:
        raise KitError(f"{path}: library has no name")

    def text(key):
        return _unit(path, _single(path, library, key, "library"), key)

    def number(key):
        return _number(path, key, _single(path, library, key, "library"))

    def share_pct(key):
        value = number(key)
        if not 0.0 < value < 100.0:
            raise KitError(f"{path}: {key} is {value:g}, not a share between 0 and 100 %")
        return value

    time_unit = text("time_unit")
    _time_scale_ns(path, time_unit)

    # supplies
    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise KitError(f"{path}: voltage_map entry is garbled ({entry!r})")
        name = _text(path, "voltage_map name", entry[0])
        voltage_map[name] = _number(path, f"voltage_map {name}", entry[1])
    if not voltage_map:
        raise KitError(f"{path}: library has no voltage_map")

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"{path}: expected one operating_conditions group, found {len(conditions)}")
    condition = conditions[0]
    if not condition.args:
        raise KitError(f"{path}: operating_conditions has no name")
    condition_name = _text(path, "operating_conditions name", condition.args[0])
    operating = OperatingConditions(
        name=condition_name,
        **{key: _number(path, f"operating_conditions {key}",
                        _single(path, condition, key, f"operating_conditions {condition_name}"))
           for key in ("process", "temperature", "voltage")})

    # pad cell
    cell = _cell(path, library, pad)
    pins = {}
    for group in _pin_groups(cell):
        if not group.args:
            raise KitError(f"{path}: pin group without a name")
        name = _text(path, "pin name", group.args[0])
        where = f"pin {name}"
        capacitance = group.get_attributes("capacitance")
        if len(capacitance) > 1:
            raise KitError(f"{path}: {where} has {len(capacitance)} capacitance attributes")
        pins[name] = Pin(
            name=name,
            direction=_text(path, f"{where} direction",
                            _single(path, group, "direction", where)),
            related_power_pin=_text(path, f"{where} related_power_pin",
                                    _single(path, group, "related_power_pin", where)),
            related_ground_pin=_text(path, f"{where} related_ground_pin",
                                     _single(path, group, "related_ground_pin", where)),
            capacitance=(_number(path, f"{where} capacitance", capacitance[0])
                         if capacitance else None))
    if not pins:
        raise KitError(f"{path}: cell {pad} has no pins")

    pg_pins = {}
    for group in cell.get_groups("pg_pin"):
        if not group.args:
            raise KitError(f"{path}: pg_pin group without a name")
        name = _text(path, "pg_pin name", group.args[0])
        where = f"pg_pin {name}"
        pg_pins[name] = PgPin(
            name=name,
            voltage_name=_text(path, f"{where} voltage_name",
                               _single(path, group, "voltage_name", where)),
            pg_type=_text(path, f"{where} pg_type", _single(path, group, "pg_type", where)))
    if not pg_pins:
        raise KitError(f"{path}: cell {pad} has no pg_pin")

    return KitHeader(
        path=path,
        library=_text(path, "library name", library.args[0]),
        cell=pad,
        time_unit=time_unit,
        capacitive_load_unit=_load_unit_pf(path, library),
        voltage_unit=text("voltage_unit"),
        current_unit=text("current_unit"),
        leakage_power_unit=text("leakage_power_unit"),
        pulling_resistance_unit=text("pulling_resistance_unit"),
        input_threshold_pct_rise=number("input_threshold_pct_rise"),
        input_threshold_pct_fall=number("input_threshold_pct_fall"),
        output_threshold_pct_rise=number("output_threshold_pct_rise"),
        output_threshold_pct_fall=number("output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise=number("slew_lower_threshold_pct_rise"),
        slew_lower_threshold_pct_fall=number("slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_rise=number("slew_upper_threshold_pct_rise"),
        slew_upper_threshold_pct_fall=number("slew_upper_threshold_pct_fall"),
        zstate_leak_threshold_pct=share_pct("zstate_leak_threshold_pct"),
        slew_derate_from_library=number("slew_derate_from_library"),
        nom_process=number("nom_process"),
        nom_temperature=number("nom_temperature"),
        nom_voltage=number("nom_voltage"),
        voltage_map=voltage_map,
        operating_conditions=operating,
        pins=pins,
        pg_pins=pg_pins)


def supplies(header):
    names = set(header.pg_pins)
    if names != set(SUPPLIES):
        missing = sorted(set(SUPPLIES) - names)
        extra = sorted(names - set(SUPPLIES))
        raise KitError(f"{header.path}: pg_pins differ from the pad's supplies "
                       f"(missing {missing}, unexpected {extra})")
    volts = {}
    for name in SUPPLIES:
        voltage_name = header.pg_pins[name].voltage_name
        if voltage_name not in header.voltage_map:
            raise KitError(f"{header.path}: no voltage_map entry {voltage_name} for pg_pin {name}")
        volts[name] = header.voltage_map[voltage_name]
    return volts


# timing tables

def normal_when(text):
    text = "".join(text.split())
    while text.startswith("(") and text.endswith(")") and _wraps(text):
        text = text[1:-1]
    return text


def _wraps(text):
    depth = 0
    for position, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth == 0:
                return position == len(text) - 1
    return False


def _fields(path, where, strings):
    return [field.strip() for item in strings for field in _text(path, where, item).split(",")]


def _floats(path, where, strings):
    return [_number(path, where, field) for field in _fields(path, where, strings)]


def _written(path, where, field):
    """Half a unit of the last written digit of a number, at most of its sixth significant digit."""
    try:
        number = Decimal(field)
    except InvalidOperation:
        raise KitError(f"{path}: {where} is not a number ({field!r})") from None
    last = Decimal(5).scaleb(number.as_tuple().exponent - 1)

    # a writer of six significant digits drops trailing zeros, so a short number such as 1.5 is held to
    # its sixth digit and not to its first decimal
    sixth = Decimal(5).scaleb(number.adjusted() - WRITTEN_DIGITS)
    return float(min(last, sixth))


def _axis(path, where, table, template, key):
    """The points of one axis and the written precision of its first and last point."""
    own = table.get_attributes(key)
    if len(own) > 1:
        raise KitError(f"{path}: {where} has {len(own)} {key} attributes")
    if own:
        where, strings = f"{where} {key}", own[0]
    elif template is not None and template.get_attributes(key):
        strings = _single(path, template, key, f"{where} template")
        where = f"{where} template {key}"
    else:
        raise KitError(f"{path}: {where} has no {key}")
    fields = _fields(path, where, strings)
    points = np.array([_number(path, where, field) for field in fields])
    return points, (_written(path, where, fields[0]), _written(path, where, fields[-1]))


def _timing_group(path, library, pin, related_pin, when, timing_type, pad):
    """The one timing group of a pin from related_pin whose when matches exactly, and whose timing_type is the
    given one if any; groups that share a when, as the enable and disable of one mode do, need the type."""
    cell = _cell(path, library, pad)
    pin_group = _pin(path, cell, pin)
    wanted = normal_when(when)
    matches = []
    for timing in pin_group.get_groups("timing"):
        related = timing.get_attributes("related_pin")
        conditions = timing.get_attributes("when")
        if len(related) != 1 or _text(path, f"pin {pin} related_pin", related[0]) != related_pin:
            continue
        if len(conditions) > 1:
            raise KitError(f"{path}: pin {pin} timing from {related_pin} has several when attributes")
        found = normal_when(_text(path, f"pin {pin} when", conditions[0])) if conditions else ""
        if found != wanted:
            continue
        if timing_type is not None:
            types = timing.get_attributes("timing_type")
            if len(types) > 1:
                raise KitError(f"{path}: pin {pin} timing from {related_pin} has several timing_type attributes")
            found_type = _text(path, f"pin {pin} timing_type", types[0]) if types else "combinational"
            if found_type != timing_type:
                continue
        matches.append(timing)
    where = f"pin {pin} timing from {related_pin} when {when!r}"
    if timing_type is not None:
        where += f" of type {timing_type}"
    if not matches:
        raise KitError(f"{path}: no {where}")
    if len(matches) > 1:
        raise KitError(f"{path}: {len(matches)} groups for {where}")
    return matches[0], where


def _lookup_table(path, library, timing, where, kind, variables):
    """The table of one kind in a timing group, with its template, whose variables must be the given ones."""
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise KitError(f"{path}: {where} has {len(tables)} {kind} tables")
    table = tables[0]
    where = f"{where} {kind}"
    if not table.args:
        raise KitError(f"{path}: {where} names no template")
    template_name = _text(path, f"{where} template", table.args[0])
    if template_name == "scalar":
        raise KitError(f"{path}: {where} is scalar, not a table of {len(variables)} axes")
    templates = [group for group in library.get_groups("lu_table_template")
                 if group.args and _text(path, "template name", group.args[0]) == template_name]
    if len(templates) != 1:
        raise KitError(f"{path}: {where} template {template_name} found {len(templates)} times")
    template = templates[0]

    keys = ("variable_1", "variable_2", "variable_3")
    for key, expected in zip(keys, variables + (None,) * (len(keys) - len(variables))):
        found = template.get_attributes(key)
        if expected is None:
            if found:
                raise KitError(f"{path}: template {template_name} has {key}, so it is not a table of "
                               f"{len(variables)} axes")
            continue
        variable = _text(path, f"template {template_name} {key}",
                         _single(path, template, key, f"template {template_name}"))
        if variable != expected:
            raise KitError(f"{path}: template {template_name} {key} is {variable}, not {expected}")
    return table, template, where


def kit_table(header_path, pin, related_pin, when, kind, pad=PAD, timing_type=None):
    """A table of input slew by total net capacitance, in ns and pF."""
    path = Path(header_path)
    if kind not in KINDS:
        raise KitError(f"unknown table kind {kind}; known: {', '.join(KINDS)}")
    library = _library(path)
    timing, where = _timing_group(path, library, pin, related_pin, when, timing_type, pad)
    table, template, where = _lookup_table(path, library, timing, where, kind, (SLEW_VARIABLE, LOAD_VARIABLE))

    header = read_header(path, pad)
    time_scale = _time_scale_ns(path, header.time_unit)
    load_scale = header.capacitive_load_unit

    index_1, written_1 = _axis(path, where, table, template, "index_1")
    index_2, written_2 = _axis(path, where, table, template, "index_2")
    rows = _single(path, table, "values", where)
    if not isinstance(rows, list):
        rows = [rows]
    values = [_floats(path, f"{where} values", [row]) for row in rows]
    if len({len(row) for row in values}) != 1:
        raise KitError(f"{path}: {where} values rows differ in length")
    try:
        return Table(index_1 * time_scale, index_2 * load_scale, np.array(values) * time_scale,
                     precision_1=tuple(end * time_scale for end in written_1),
                     precision_2=tuple(end * load_scale for end in written_2))
    except TableError as error:
        raise KitError(f"{path}: {where}: {error}") from None


def kit_curve(header_path, pin, related_pin, when, kind, timing_type, pad=PAD):
    """A table of input slew alone, in ns, such as the project's three_state_disable delays."""
    path = Path(header_path)
    if kind not in KINDS:
        raise KitError(f"unknown table kind {kind}; known: {', '.join(KINDS)}")
    library = _library(path)
    timing, where = _timing_group(path, library, pin, related_pin, when, timing_type, pad)
    table, template, where = _lookup_table(path, library, timing, where, kind, (SLEW_VARIABLE,))

    time_scale = _time_scale_ns(path, read_header(path, pad).time_unit)
    index_1, written_1 = _axis(path, where, table, template, "index_1")
    rows = _single(path, table, "values", where)
    if isinstance(rows, list) and len(rows) != 1:
        raise KitError(f"{path}: {where} values hold {len(rows)} rows, not one")
    values = _floats(path, f"{where} values", rows if isinstance(rows, list) else [rows])
    try:
        return Curve(index_1 * time_scale, np.array(values) * time_scale,
                     precision_1=tuple(end * time_scale for end in written_1))
    except TableError as error:
        raise KitError(f"{path}: {where}: {error}") from None
