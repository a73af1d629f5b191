"""The characterised copy of the extraction: metal ties shorted and parallel MOS instances merged."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from knownpad import bench, kit, netlist, ngspice, raw
from knownpad.corners import parse_corners

TIE_LIMIT_OHM = 0.05
TIE_MODEL = re.compile(r"^sky130_fd_pr__res_generic_\w+$")
MOS_MODEL = re.compile(r"^sky130_fd_pr__\w*fet\w*$")
MOS_PARAMETERS = ("ad", "pd", "as", "ps", "w", "l")

# a tie is shorted only where it stays under the limit at every corner of the library
TIE_CORNERS = "tt:25,ss:125,ff:-40"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    found = NUMBER.match(text)
    if found is None:
        raise netlist.NetlistError(f"{text!r} is not a SPICE number")
    value = float(found.group(1))
    suffix = found.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


@dataclass
class Element:
    name: str
    nets: list
    tail: list

    @property
    def kind(self):
        return self.name[0].upper()

    @property
    def model(self):
        return self.tail[0] if self.tail else ""

    def parameters(self):
        values = {}
        for word in self.tail[1:]:
            key, equals, value = word.partition("=")
            if not equals or not value:
                raise netlist.NetlistError(f"{self.name}: {word!r} is not a parameter")
            values[key.lower()] = value
        return values

    def line(self):
        return " ".join([self.name, *self.nets, *self.tail])


@dataclass
class Extraction:
    comments: list
    top: str
    ports: list
    elements: list


def parse(text):
    comments, elements = [], []
    top, ports, closed = None, None, False
    for line in netlist.logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*"):
            comments.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if top is not None:
                raise netlist.NetlistError(f"second .subckt {words[1]} in a flat extraction")
            top, ports = words[1], [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            closed = True
        elif top is None or closed:
            raise netlist.NetlistError(f"line outside the .subckt: {line}")
        else:
            elements.append(element(words, line))
    if top is None or not closed:
        raise netlist.NetlistError("no complete .subckt in the extraction")
    return Extraction(comments, top, ports, elements)


def element(words, line):
    kind = words[0][0].upper()
    if kind == "X":
        positional = [index for index, word in enumerate(words) if "=" not in word]
        model_at = positional[-1]
        if model_at < 2 or positional != list(range(model_at + 1)):
            raise netlist.NetlistError(f"garbled instance line: {line}")
        found = Element(words[0], words[1:model_at], words[model_at:])
        if MOS_MODEL.match(found.model):
            mos_values(found, line)
        return found
    if kind in "RC":
        if len(words) < 4:
            raise netlist.NetlistError(f"garbled {kind} line: {line}")
        found = Element(words[0], words[1:3], words[3:])
        if kind == "R" and TIE_MODEL.match(found.model):
            parameters = found.parameters()
            if set(parameters) != {"w", "l"}:
                raise netlist.NetlistError(f"tie without exactly w and l: {line}")
        return found
    raise netlist.NetlistError(f"unexpected element in the extraction: {line}")


def mos_values(device, line=None):
    if len(device.nets) != 4:
        raise netlist.NetlistError(f"MOS instance without four terminals: {line or device.line()}")
    parameters = device.parameters()
    if sorted(set(parameters) - {"m"}) != sorted(MOS_PARAMETERS):
        raise netlist.NetlistError(f"MOS instance without exactly {', '.join(MOS_PARAMETERS)}: "
                                   f"{line or device.line()}")
    values = {key: spice_number(value) for key, value in parameters.items()}
    values.setdefault("m", 1.0)
    if values["m"] < 1 or values["m"] != int(values["m"]):
        raise netlist.NetlistError(f"MOS instance with m not a whole count: {line or device.line()}")
    return values


def ties(extraction):
    return [item for item in extraction.elements if item.kind == "R" and TIE_MODEL.match(item.model)]


def tie_geometry(item):
    parameters = item.parameters()
    return item.model, parameters["w"], parameters["l"]


# tie resistance at each corner, read from ngspice with the combined models

def tie_resistances(geometries, folder, workers, corners=TIE_CORNERS):
    geometries = sorted(set(geometries))
    entries = [{"model": model, "w": width, "l": length} for model, width, length in geometries]
    planned = []
    for corner in parse_corners(corners):
        deck = bench.environment().get_template("tie_ac.spice.j2").render(
            corner=f"{corner.process}:{corner.temp:g}", models=kit.models(), process=corner.process,
            temp=corner.temp, ties=entries)
        name = f"ties_{corner.process}_{corner.temp:g}"
        planned.append((corner, ngspice.Job(name, Path(folder) / name, deck, ["ties.raw"])))
    results = ngspice.run_all([job for _, job in planned], workers)

    worst = {geometry: 0.0 for geometry in geometries}
    for corner, job in planned:
        vectors = [f"i(vt{index})" for index in range(len(geometries))]
        waves = raw.read(results[job.name][0], vectors)
        for index, geometry in enumerate(geometries):
            current = waves[vectors[index]][0]
            ohms = -1.0 / numpy.real(current)
            if not numpy.isfinite(ohms):
                raise netlist.NetlistError(f"tie {geometry} has no finite resistance at {job.name}")
            worst[geometry] = max(worst[geometry], abs(ohms))
    return worst


# nets joined by shorted ties

class Nets:
    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def root(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def rank(self, name):
        generated = name.startswith("net_") and name[4:5].isdigit()
        return (name not in self.ports, generated, name)

    def join(self, first, second):
        """Join two nets, unless each already holds a port; the best name is kept."""
        a, b = self.root(first), self.root(second)
        if a == b:
            return True
        if a in self.ports and b in self.ports:
            return False
        keep, drop = sorted((a, b), key=self.rank)
        self.parent[drop] = keep
        return True


@dataclass
class Counts:
    ties: int = 0
    ties_shorted: int = 0
    ties_between_ports: int = 0
    ties_over_limit: int = 0
    nets_joined: int = 0
    loops_removed: dict = field(default_factory=dict)
    mos_before: int = 0
    mos_after: int = 0
    largest_group: int = 0


def short_ties(extraction, ohms, counts, limit=TIE_LIMIT_OHM):
    nets = Nets(extraction.ports)
    kept = []
    for item in extraction.elements:
        if item.kind == "R" and TIE_MODEL.match(item.model):
            counts.ties += 1
            if ohms[tie_geometry(item)] >= limit:
                counts.ties_over_limit += 1
            elif not nets.join(*item.nets):
                counts.ties_between_ports += 1
            else:
                counts.ties_shorted += 1
                continue
        kept.append(item)

    named = {net for item in extraction.elements for net in item.nets}
    counts.nets_joined = sum(1 for net in named if nets.root(net) != net)
    result = []
    for item in kept:
        renamed = Element(item.name, [nets.root(net) for net in item.nets], item.tail)
        if renamed.kind in "RC" and renamed.nets[0] == renamed.nets[1]:
            counts.loops_removed[renamed.kind] = counts.loops_removed.get(renamed.kind, 0) + 1
            continue
        result.append(renamed)
    return Extraction(extraction.comments, extraction.top, extraction.ports, result)


def merge_key(device, values):
    drain, gate, source, bulk = device.nets
    return device.model, gate, bulk, frozenset((drain, source)), values["w"], values["l"]


def merge_parallel(extraction, counts):
    groups, order = {}, []
    for item in extraction.elements:
        if item.kind == "X" and MOS_MODEL.match(item.model):
            counts.mos_before += 1
            values = mos_values(item)
            key = merge_key(item, values)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((item, values))
    merged = {id(groups[key][0][0]): merge_group(groups[key]) for key in order}
    counts.mos_after = len(merged)
    counts.largest_group = max((len(members) for members in groups.values()), default=0)

    result = []
    for item in extraction.elements:
        if item.kind == "X" and MOS_MODEL.match(item.model):
            if id(item) in merged:
                result.append(merged[id(item)])
            continue
        result.append(item)
    return Extraction(extraction.comments, extraction.top, extraction.ports, result)


def merge_group(members):
    """One instance with m set to the count; drain-side and source-side geometry averaged as oriented."""
    first, _ = members[0]
    if len(members) == 1:
        return first
    drain, source = first.nets[0], first.nets[2]
    sums = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
    count = 0
    for device, values in members:
        swapped = device.nets[0] != drain or device.nets[2] != source
        if swapped and (device.nets[0] != source or device.nets[2] != drain):
            raise netlist.NetlistError(f"{device.name} is not parallel to {first.name}")
        count += int(values["m"])
        sums["ad"] += values["m"] * values["as" if swapped else "ad"]
        sums["as"] += values["m"] * values["ad" if swapped else "as"]
        sums["pd"] += values["m"] * values["ps" if swapped else "pd"]
        sums["ps"] += values["m"] * values["pd" if swapped else "ps"]
    parameters = first.parameters()
    tail = [first.model] + [f"{key}={sums[key] / count:.10g}" for key in ("ad", "pd", "as", "ps")]
    tail += [f"w={parameters['w']}", f"l={parameters['l']}", f"m={count}"]
    return Element(first.name, list(first.nets), tail)


def write(extraction, header):
    lines = [f"* {line}" for line in header] + extraction.comments
    lines.append(f".subckt {extraction.top} {' '.join(extraction.ports)}")
    lines.extend(item.line() for item in extraction.elements)
    lines.append(f".ends {extraction.top}")
    return "\n".join(lines) + "\n"


def reduce(text, ohms, limit=TIE_LIMIT_OHM):
    """The reduced text and its counts; ohms maps each tie geometry to its largest resistance."""
    counts = Counts()
    extraction = parse(text)
    missing = {tie_geometry(item) for item in ties(extraction)} - set(ohms)
    if missing:
        raise netlist.NetlistError(f"no resistance for ties {sorted(missing)}")
    shorted = short_ties(extraction, ohms, counts, limit)
    merged = merge_parallel(shorted, counts)
    return merged, counts


def header(counts, source_name, limit=TIE_LIMIT_OHM):
    loops = ", ".join(f"{number} {kind}" for kind, number in sorted(counts.loops_removed.items())) or "none"
    return [
        f"characterised copy, written by knownpad.characterised from {source_name} in these steps:",
        f"  step 1: {netlist.ESD_KIT_MODEL} replaced by {netlist.ESD_SUBSTITUTE} of the same size",
        f"  step 2: metal ties under {limit:g} ohm at {TIE_CORNERS} shorted: {counts.ties_shorted} of "
        f"{counts.ties}, {counts.nets_joined} nets joined, {counts.ties_between_ports} kept between two ports, "
        f"{counts.ties_over_limit} kept at or over the limit; elements left with both ends on one net "
        f"removed: {loops}",
        f"  step 3: parallel MOS instances merged: {counts.mos_before} to {counts.mos_after} "
        f"(largest group {counts.largest_group}), AD, AS, PD and PS averaged as oriented, m set to the count",
    ]
