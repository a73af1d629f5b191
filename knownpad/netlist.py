"""Schematic of the pad cut from the kit's SPICE, with the corrections that make it match the layout."""

import csv
import re
from dataclasses import dataclass, field
from pathlib import Path

from knownpad import kit

GENERATOR = "knownpad.netlist"
DRAWN_SIZES = Path(__file__).with_name("drawn_sizes.csv")
DRAWN_SIZE_COLUMNS = ("path", "schematic_w", "schematic_l", "layout_w", "layout_l")

ESD_KIT_MODEL = "sky130_fd_pr__esd_nfet_g5v0d10v5"
ESD_SUBSTITUTE = "sky130_fd_pr__nfet_g5v0d10v5"
ESD_HOST = "sky130_fd_io__signal_5_sym_hv_local_5term"

# the local ESD clamps of the input buffer: the layout leaves each NWELLRING token open
STUB_HOST = "sky130_fd_io__gpio_ovtv2_buf_localesd"
STUB_PORTS = {"Xggnfet6_q0": "nwellring_tok6", "Xggnfet1_q0": "nwellring_tok1"}


class NetlistError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)

    def instances(self):
        for number, line in enumerate(self.lines):
            if line[:1] in "Xx":
                yield number, line


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_spice(path):
    cells = {}
    current = None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports)
            cells[current.name] = current
        elif keyword == ".ENDS":
            current = None
        elif current is not None:
            current.lines.append(line)
    return cells


def instance_cell(line):
    names = [word for word in line.split()[1:] if "=" not in word]
    return names[-1]


def hierarchy(cells, top):
    if top not in cells:
        raise NetlistError(f"no subcircuit {top} in the kit netlist")
    order = []
    seen = set()

    def visit(name):
        if name in seen:
            return
        seen.add(name)
        for _, line in cells[name].instances():
            child = instance_cell(line)
            if child in cells:
                visit(child)
        order.append(name)

    visit(top)
    return {name: cells[name] for name in order}


def count_uses(cells, top):
    uses = {name: 0 for name in cells}
    uses[top] = 1

    def walk(name):
        for _, line in cells[name].instances():
            child = instance_cell(line)
            if child in cells:
                uses[child] += 1
                walk(child)

    walk(top)
    return uses


def find_instance(cell, name):
    for number, line in enumerate(cell.lines):
        if line.split()[0].lower() == name.lower():
            return number
    raise NetlistError(f"{cell.name} has no instance {name}")


def set_cell(line, old, new):
    words = line.split()
    for index in range(len(words) - 1, 0, -1):
        if words[index] == old:
            words[index] = new
            return " ".join(words)
    raise NetlistError(f"instance line does not name {old}: {line}")


def set_size(line, key, value):
    replaced, count = re.subn(rf"\b{key}=\S+", f"{key.upper()}={value:g}", line, flags=re.I)
    if count != 1:
        raise NetlistError(f"no single {key.upper()}= on: {line}")
    return replaced


def get_size(line, key):
    found = re.search(rf"\b{key}=(\S+)", line, flags=re.I)
    if found is None:
        raise NetlistError(f"no {key.upper()}= on: {line}")
    return float(found.group(1))


def uniquify_path(cells, top, path):
    """Walk an instance path from the top, cloning each shared cell on the way.

    Returns the cell that holds the last element of the path and the line index of that element.
    """
    names = path.split("/")
    current = cells[top]
    for name in names[:-1]:
        number = find_instance(current, name)
        child = instance_cell(current.lines[number])
        if child not in cells:
            raise NetlistError(f"{path}: {name} is a device, not a subcircuit")
        if count_uses(cells, top)[child] > 1:
            copy = 1
            while f"{child}__{copy}" in cells:
                copy += 1
            clone = Subckt(f"{child}__{copy}", list(cells[child].ports), list(cells[child].lines))
            cells[clone.name] = clone
            current.lines[number] = set_cell(current.lines[number], child, clone.name)
            child = clone.name
        current = cells[child]
    return current, find_instance(current, names[-1])


def read_drawn_sizes(path=DRAWN_SIZES):
    """Rows of (path, {"W": (kit, drawn), "L": (kit, drawn)}); an empty cell leaves that size alone."""
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in DRAWN_SIZE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise NetlistError(f"{path}: no column {', '.join(missing)}")
        for row in reader:
            if None in row or None in row.values():
                raise NetlistError(f"{path}: line {reader.line_num} does not have the "
                                   f"{len(reader.fieldnames)} fields of the header")
            sizes = {}
            for key in ("w", "l"):
                kit_value, drawn = row[f"schematic_{key}"], row[f"layout_{key}"]
                if bool(kit_value) != bool(drawn):
                    raise NetlistError(f"{path}: {row['path']} gives only one of schematic_{key} and layout_{key}")
                if kit_value:
                    try:
                        sizes[key.upper()] = (float(kit_value), float(drawn))
                    except ValueError:
                        raise NetlistError(f"{path}: {row['path']} has a size that is not a number "
                                           f"({kit_value!r}, {drawn!r})") from None
            if not sizes:
                raise NetlistError(f"{path}: {row['path']} changes no size")
            rows.append((row["path"], sizes))
    return rows


def correct(cells, top, drawn_sizes):
    notes = []

    host = cells.get(STUB_HOST)
    if host is None:
        raise NetlistError(f"{STUB_HOST} is not in the pad's hierarchy")
    for instance, stub in STUB_PORTS.items():
        number = find_instance(host, instance)
        words = host.lines[number].split()
        nets = [word for word in words[1:] if "=" not in word][:-1]
        if nets[-1] != "VDDIO_Q":
            raise NetlistError(f"{STUB_HOST}/{instance}: expected VDDIO_Q on net16, found {nets[-1]}")
        words[len(nets)] = stub
        host.lines[number] = " ".join(words)
    notes.append(f"{STUB_HOST}: net16 of {', '.join(STUB_PORTS)} is an open metal1 token "
                 "in the layout, not VDDIO_Q")

    for path, sizes in drawn_sizes:
        cell, number = uniquify_path(cells, top, path)
        for key, (kit_value, drawn) in sizes.items():
            found = get_size(cell.lines[number], key)
            if abs(found - kit_value) > 1e-9:
                raise NetlistError(f"{path}: the kit gives {key}={found:g}, the table {kit_value:g}")
            cell.lines[number] = set_size(cell.lines[number], key, drawn)
    notes.append(f"devices drawn at other sizes than the kit gives: {len(drawn_sizes)}, "
                 f"listed in {DRAWN_SIZES.name}")
    return notes


def substitute_esd(text):
    """Replace the ESD clamp that the combined models have no bin for (W under 17.495 um)."""
    replaced, count = re.subn(rf"\b{ESD_KIT_MODEL}\b", ESD_SUBSTITUTE, text)
    return replaced, count


def write_cells(cells, header):
    out = [f"* {line}" for line in header]
    out.append("")
    for cell in cells.values():
        out.append(f".SUBCKT {cell.name} {' '.join(cell.ports)}")
        out.extend(cell.lines)
        out.append(f".ENDS {cell.name}")
        out.append("")
    return "\n".join(out) + "\n"


def schematic(top=kit.PAD, source=None, drawn_sizes=None):
    """The project's schematic: the kit hierarchy of the pad with the layout corrections."""
    source = Path(source or kit.kit_spice())
    cells = hierarchy(read_spice(source), top)
    resistors = read_drawn_sizes() if drawn_sizes is None else drawn_sizes
    notes = correct(cells, top, resistors)
    header = [f"{top} schematic, written by {GENERATOR} from {source.name} of the kit",
              "corrections:"] + [f"  {note}" for note in notes]
    return write_cells(cells, header)


def plain(schematic_text):
    """The schematic as a simulation netlist, with the ESD clamp substituted."""
    text, count = substitute_esd(schematic_text)
    if count == 0:
        raise NetlistError(f"the schematic holds no {ESD_KIT_MODEL}")
    return (f"* plain netlist for simulation, written by {GENERATOR}: {ESD_KIT_MODEL} "
            f"replaced by {ESD_SUBSTITUTE} of the same size ({count} lines)\n" + text)


def extracted(extraction_text, source_name):
    """The sign-off extraction as the characterised netlist, with the ESD clamp substituted."""
    text, count = substitute_esd(extraction_text)
    if count == 0:
        raise NetlistError(f"the extraction {source_name} holds no {ESD_KIT_MODEL}")
    return (f"* extracted netlist, written by {GENERATOR} from {source_name}: {ESD_KIT_MODEL} "
            f"replaced by {ESD_SUBSTITUTE} of the same size ({count} devices)\n" + text)
