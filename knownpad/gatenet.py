"""The predriver-to-gate nets of the output driver: extracted with resistance from the pad's layout, loaded with
the gate capacitance of every device on them, and written as one deck with the predriver's output resistance."""

import math
import re
import shlex
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy

from knownpad import bench, corners, kit, measure, ngspice, pincap, raw
from knownpad.characterised import spice_number
from knownpad.netlist import NetlistError

GENERATOR = "knownpad.gatenet"
DECK_NAME = "gpio_ext.spice"
TEMPLATES = Path(__file__).with_name("templates")

# the output control cell, out of whose pins the predriver drives each gate net, and the driver cell, at
# whose pins Magic is given the net's label; a label at the predriver pin made extresist put all eight finger
# gates of pd_h2 on the labelled node itself, with no resistance between them and the predriver
PIN_CELL = "sky130_fd_io__gpiov2_octl_dat"
LABEL_CELL = "sky130_fd_io__gpio_odrvr_subv2"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
POLY_RESISTOR = "sky130_fd_pr__res_generic_po"

# a finger of the strong driver (sky130_fd_io__com_pddrvr_unit_2_5 and sky130_fd_io__gpio_pudrvr_unit_2_5)
FINGER_W_UM = 5.0
FINGER_L_UM = 0.6

# the metal resistor and metal short markers of li1 to met5 (LIRES 67/13 to MET5RES 72/13 and LISHORT 67/15
# to MET4SHORT 71/15 in the cifinput section of sky130A.tech); Magic's extresist crashes on the resistor
# devices that they make, and the characterised copy shorts the ties that they mark
TIE_MARKERS = frozenset((layer, datatype) for layer in range(67, 73) for datatype in (13, 15))

# the copy of the coupling capacitance that ext2spice writes on the labelled node must match the spread one
DUPLICATE_AGREEMENT = 0.005
# capacitors below zero that are left out, as a share of the net's capacitance
NEGATIVE_SHARE = 0.001
# the label's place and its node's place must give one unit of length to this share, and the driving point
# must lie this near the predriver pin
UNIT_AGREEMENT = 0.02
PIN_REACH_UM = 5.0
MAGIC_DONE = "GATENET EXTRACTION DONE"
MAGIC_TIMEOUT_S = 900
# extresist keeps a resistor wherever its delay exceeds this share of the devices' delay; 1e-6 keeps all
EXTRESIST_TOLERANCE = 1e-6

# the gate sweep of the capacitance runs, and the two frequencies a decade apart that must agree
MAX_STEP_V = 0.1
FREQUENCY_LOW_HZ = 1e6
FREQUENCY_HIGH_HZ = 1e7
FREQUENCY_AGREEMENT = 0.01
# a poly resistor's AC admittance must be real to this share
RESISTOR_PHASE_LIMIT = 1e-3
# the transient that finds the predriver's output resistance: OUT at the kit's first slew index, PAD at a
# middle load, a 10 ps step, and each edge of OUT long enough for every gate net to settle
TRAN_OUT_SLEW_NS = 0.1
TRAN_LOAD_PF = 5.0
TRAN_STEP_NS = 0.01
TRAN_EDGE_NS = 1.0
TRAN_WIDTH_NS = 14.0
# a net is still where it was when OUT moved while it stays within this share of the swing of that level
TRAN_REST_SHARE = 0.02
# the least predriver current that counts as driving the net
MINIMUM_DRIVE_A = 1e-6
# figures written into the deck keep this many digits, so that a rebuild on another machine gives the same file
DIGITS = 4


class GateNetError(Exception):
    pass


@dataclass(frozen=True)
class GateNet:
    name: str
    pin: str
    driver: str
    copy_net: str

    @property
    def label(self):
        return self.name.upper()


# pull-down gates (rising turns the NMOS fingers on) and pull-up gates (falling turns the PMOS fingers on)
NETS = (
    GateNet("pd_h3", "PD_H[3]", NFET, "xopath_q0_pd_h[3]"),
    GateNet("pd_h2", "PD_H[2]", NFET, "xopath_q0_pd_h[2]"),
    GateNet("pu_h_n3", "PU_H_N[3]", PFET, "xopath_q0_pu_h_n[3]"),
    GateNet("pu_h_n2", "PU_H_N[2]", PFET, "xopath_q0_pu_h_n[2]"),
)


def find_net(name, nets=NETS):
    for net in nets:
        if net.name == name.lower():
            return net
    raise GateNetError(f"no gate net {name}; the gate nets are {', '.join(net.name for net in nets)}")


def _pin_texts(layout, cell, cell_name, nets, source):
    """Each net's pin text in cell_name, as (layer, datatype, x, y) in the top cell's database units."""
    wanted = {net.pin: net for net in nets}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and layout.cell(shapes.cell_index()).name == cell_name and shape.text_string in wanted:
                text = shape.text.transformed(shapes.trans())
                found.setdefault(wanted[shape.text_string].label, []).append((info.layer, info.datatype, text.x, text.y))
            shapes.next()
    for net in nets:
        if len(found.get(net.label, [])) != 1:
            raise GateNetError(f"{source}: pin {net.pin} of {cell_name} is labelled "
                               f"{len(found.get(net.label, []))} times, not once")
    return {label: places[0] for label, places in found.items()}


def cut_layout(source, target, nets=NETS, top=kit.PAD, label_cell=LABEL_CELL, pin_cell=PIN_CELL):
    """Flatten the pad's GDS, take out the metal tie markers and every label, and label each gate net at its pin
    of label_cell. Returns the labels' places and the places of the nets' pins of pin_cell, in um, and the
    count of markers taken out."""
    import klayout.db as db

    source = Path(source)
    if not source.is_file():
        raise GateNetError(f"layout {source} is missing; knownpad netlist writes it")
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(top)
    if cell is None:
        raise GateNetError(f"{source} holds no cell {top}")
    labels = _pin_texts(layout, cell, label_cell, nets, source)
    pins = _pin_texts(layout, cell, pin_cell, nets, source)

    cell.flatten(True)
    markers = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.shapes(index)
        if (info.layer, info.datatype) in TIE_MARKERS:
            markers += shapes.size()
            shapes.clear()
            continue
        for text in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(text)
    for label, (layer, datatype, x, y) in labels.items():
        cell.shapes(layout.layer(layer, datatype)).insert(db.Text(label, db.Trans(x, y)))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))

    def microns(places):
        return {label: (x * layout.dbu, y * layout.dbu) for label, (_, _, x, y) in places.items()}

    return microns(labels), microns(pins), markers


# the driver cells whose fingers each net drives
DRIVER_CELLS = {NFET: "sky130_fd_io__gpiov2_pddrvr_strong", PFET: "sky130_fd_io__gpio_pudrvr_strongv2"}
POLY = (66, 20)
DIFF = (65, 20)
LICON = (66, 44)


def finger_ends(source, cell_name):
    """How many of its two ends along its width each gate of cell_name has a poly contact on, read from the
    layout: the contacts on the merged poly that holds the gate, past either edge of the gate."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    if cell is None:
        raise GateNetError(f"{source} holds no cell {cell_name}")

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    poly = region(POLY).merged()
    contacts = region(LICON)
    gates = region(POLY) & region(DIFF)
    ends = {}
    for gate in gates.each():
        box = gate.bbox()
        holders = [piece for piece in poly.each() if piece.bbox().contains(box.center())]
        if len(holders) != 1:
            raise GateNetError(f"{cell_name}: gate at {box} lies in {len(holders)} poly shapes")
        along_y = box.height() > box.width()
        low = high = False
        for contact in (contacts & db.Region(holders[0])).each():
            edge = contact.bbox()
            if along_y:
                low, high = low or edge.top <= box.bottom, high or edge.bottom >= box.top
            else:
                low, high = low or edge.right <= box.left, high or edge.left >= box.right
        size = (round(min(box.width(), box.height()) * layout.dbu, 3), round(max(box.width(), box.height()) * layout.dbu, 3))
        ends.setdefault(size, []).append(int(low) + int(high))
    if not ends:
        raise GateNetError(f"{cell_name} holds no gate")
    return ends


def magic_script(layout, spice, labels, top=kit.PAD):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template("gate_rc.tcl.j2").render(
        layout=layout, top=top, labels=labels, spice=spice, tolerance=EXTRESIST_TOLERANCE, done=MAGIC_DONE)


def run_magic(folder, layout, labels, top=kit.PAD):
    """Magic's extraction with resistance of the labelled nets; returns its SPICE and its .res.ext."""
    folder = Path(folder)
    program = shutil.which("magic")
    if program is None:
        raise GateNetError("magic is not on PATH; the resistance extraction needs it")
    rc_file = kit.kit_dir() / "libs.tech/magic/sky130A.magicrc"
    if not rc_file.is_file():
        raise GateNetError(f"{rc_file} is missing")
    spice = folder / "gate_rc.spice"
    res_ext = folder / f"{top}.res.ext"
    for stale in (spice, res_ext):
        stale.unlink(missing_ok=True)
    (folder / "gate_rc.tcl").write_text(magic_script(Path(layout).resolve(), spice.name, labels, top))
    log = folder / "magic.log"
    command = [program, "-dnull", "-noconsole", "-T", "sky130A", "-rcfile", str(rc_file), "gate_rc.tcl"]
    try:
        with open(log, "w") as out:
            status = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT_S).returncode
    except subprocess.TimeoutExpired:
        raise GateNetError(f"magic ran past {MAGIC_TIMEOUT_S} s; see {log}") from None
    text = log.read_text(errors="replace")
    if status != 0:
        raise GateNetError(f"magic exited with status {status}; see {log}")
    if MAGIC_DONE not in text:
        raise GateNetError(f"magic stopped before the end of its script; see {log}")
    for path in (spice, res_ext):
        if not path.is_file() or path.stat().st_size == 0:
            raise GateNetError(f"magic wrote no {path.name}; see {log}")
    return spice, res_ext


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict


@dataclass
class Extraction:
    resistors: list
    capacitors: list
    devices: list


def _params(words, line):
    params = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep:
            raise GateNetError(f"{line!r}: {word!r} is not a parameter")
        try:
            params[key.lower()] = spice_number(value)
        except NetlistError as error:
            raise GateNetError(f"{line!r}: {error}") from error
    return params


def read_extraction(path):
    """The resistors, capacitors and devices of Magic's flat SPICE; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise GateNetError(f"extraction {path} is missing")
    resistors, capacitors, devices = [], [], []
    inside = ended = False
    for line in path.read_text().splitlines():
        words = line.split()
        # Magic notes a floating node after a " $ ", which starts a comment in ngspice
        if "$" in words:
            words = words[:words.index("$")]
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            ended = True
            continue
        if head == ".end" or not inside or ended:
            if head == ".end":
                continue
            raise GateNetError(f"{path}: {line!r} lies outside the subcircuit")
        kind = head[0]
        try:
            if kind in "rc":
                if len(words) != 4:
                    raise GateNetError(f"{path}: {line!r} is not a two-node element")
                value = spice_number(words[3])
                # Magic writes a coupling capacitance that rounds to nothing as 0 or -0, and a spread one can come
                # out a few aF below zero, which the net's model weighs against its total
                if kind == "c" and value == 0:
                    continue
                if kind == "r" and not value > 0:
                    raise GateNetError(f"{path}: {line!r} has a value that is not positive")
                (resistors if kind == "r" else capacitors).append((words[1], words[2], value))
            elif kind == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 3:
                    raise GateNetError(f"{path}: {line!r} names no model")
                devices.append(Device(words[0], nodes[-1], nodes[:-1],
                                      _params([word for word in words[1:] if "=" in word], line)))
            else:
                raise GateNetError(f"{path}: {line!r} is not a resistor, capacitor or device")
        except NetlistError as error:
            raise GateNetError(f"{path}: {line!r}: {error}") from error
    if not ended:
        raise GateNetError(f"{path} holds no complete subcircuit")
    return Extraction(resistors, capacitors, devices)


def _rnodes(path):
    """The words of each rnode line of Magic's .res.ext: name, resistance, capacitance, x, y and more."""
    path = Path(path)
    if not path.is_file():
        raise GateNetError(f"{path} is missing")
    for line in path.read_text().splitlines():
        if line.startswith("rnode "):
            words = shlex.split(line)
            if len(words) < 6:
                raise GateNetError(f"{path}: {line!r} is not an rnode line")
            yield line, words[1:]


def read_places(path):
    """Each resistor node's place from Magic's .res.ext, in Magic's unit of length."""
    places = {}
    for line, (name, _, _, x, y, *_) in _rnodes(path):
        try:
            places[name] = (int(x), int(y))
        except ValueError:
            raise GateNetError(f"{path}: {line!r} has no integer place") from None
    return places


def read_node_capacitance(path):
    """Each resistor node's share of its net's coupling capacitance from Magic's .res.ext, in F (the file gives aF)."""
    shares = {}
    for line, (name, _, farads, *_) in _rnodes(path):
        try:
            shares[name] = float(farads) * 1e-18
        except ValueError:
            raise GateNetError(f"{path}: {line!r} has no capacitance") from None
    return shares


@dataclass
class Sink:
    name: str
    node: str
    devices: list


@dataclass
class NetModel:
    net: GateNet
    resistors: list
    poly: list
    capacitors: list
    sinks: list
    drivers: list
    duplicate_f: float
    pin_distance_um: float

    @property
    def wiring_f(self):
        return sum(farads for _, _, farads in self.capacitors)

    @property
    def fingers(self):
        return [device for sink in self.sinks for device in sink.devices if is_finger(device, self.net)]


def is_mos(device):
    return "fet" in device.model


def is_finger(device, net):
    return (device.model == net.driver and abs(device.params.get("w", 0) - FINGER_W_UM) < 1e-9
            and abs(device.params.get("l", 0) - FINGER_L_UM) < 1e-9)


def read_substrate(path):
    """The substrate node's name from the .ext file that Magic extracted."""
    path = Path(path)
    if not path.is_file():
        raise GateNetError(f"{path} is missing")
    found = re.findall(r'^substrate\s+"([^"]+)"', path.read_text(), re.M)
    if len(found) != 1:
        raise GateNetError(f"{path} names {len(found)} substrate nodes, not one")
    return found[0]


def net_model(extraction, places, net, substrate, label_um, pin_um, shares):
    """The resistors, capacitors, sinks and predriver devices of one labelled net, driven at the node that lies
    nearest the predriver's pin."""
    label = net.label

    def inside(node):
        return node == label or node.startswith(label + ".")

    through = {}
    poly, sinks, drivers = [], {}, []
    for device in extraction.devices:
        touched = [node for node in device.nodes if inside(node)]
        if not touched:
            continue
        if device.model == POLY_RESISTOR and len(device.nodes) == 2:
            poly.append(device)
            continue
        if not is_mos(device) or len(device.nodes) != 4:
            raise GateNetError(f"net {net.name}: device {device.name} ({device.model}) is neither MOS nor poly resistor")
        drain, gate, source, bulk = device.nodes
        if inside(bulk):
            raise GateNetError(f"net {net.name}: device {device.name} has its bulk on the net")
        if inside(gate):
            sinks.setdefault(gate, []).append(device)
        if inside(drain) or inside(source):
            drivers.append(device)

    # a poly resistor with one end off the net reaches a node that only poly resistors of the net touch
    for device in poly:
        for node in device.nodes:
            if not inside(node) and node not in through:
                through[node] = f"m{len(through) + 1}"
    for device in extraction.devices:
        if device not in poly and any(node in through for node in device.nodes):
            raise GateNetError(f"net {net.name}: {device.name} touches {', '.join(n for n in device.nodes if n in through)}, "
                               f"which a poly resistor of the net reaches")

    def member(node):
        return inside(node) or node in through

    resistors = []
    for first, second, ohms in extraction.resistors:
        ends = [member(first), member(second)]
        if all(ends):
            resistors.append((first, second, ohms))
        elif any(ends):
            raise GateNetError(f"net {net.name}: a resistor joins {first} and {second}, one of them off the net")
    if not resistors:
        raise GateNetError(f"net {net.name}: the extraction holds no resistor of the net; was it labelled {label}?")
    if not sinks:
        raise GateNetError(f"net {net.name}: no gate lies on the net")

    # ext2spice writes the net's coupling capacitors twice: on the labelled node to the other nets, and spread
    # over the resistor nodes to the substrate, so the first copy is dropped
    capacitors, duplicate, spread, negative = [], 0.0, 0.0, 0.0
    for first, second, farads in extraction.capacitors:
        ends = [member(first), member(second)]
        if not any(ends):
            continue
        if farads < 0:
            negative -= farads
            continue
        if all(ends):
            capacitors.append((first, second, farads))
            continue
        node, other = (first, second) if ends[0] else (second, first)
        if node == label and other != substrate:
            duplicate += farads
            continue
        capacitors.append((node, "0", farads))
        if node != label and other == substrate:
            spread += farads
    # the labelled node's share is written together with its own capacitance to the substrate
    spread += shares.get(label, 0.0)
    if abs(spread - duplicate) > DUPLICATE_AGREEMENT * max(spread, duplicate):
        raise GateNetError(f"net {net.name}: the coupling capacitance on the labelled node ({duplicate * 1e15:.6g} fF) "
                           f"and the capacitance spread over the resistor nodes ({spread * 1e15:.6g} fF) differ, so "
                           f"the one is not a copy of the other")

    if negative > NEGATIVE_SHARE * sum(farads for _, _, farads in capacitors):
        raise GateNetError(f"net {net.name}: {negative * 1e15:.3g} fF of capacitors below zero, past "
                           f"{100 * NEGATIVE_SHARE:g} % of the net's capacitance")

    wired = {node for first, second, _ in resistors for node in (first, second)}
    drive, distance = nearest_node(wired, places, label, label_um, pin_um, net)
    names = {**through, drive: "pin"}
    if label != drive:
        names[label] = "lab"
    for node in sorted(wired - set(names)):
        names[node] = node[len(label) + 1:]
    for node in names:
        if not re.fullmatch(r"pin|lab|m\d+|[nt]\d+", names[node]):
            raise GateNetError(f"net {net.name}: node {node} is not named as Magic names a resistor node")
    if drive in sinks:
        raise GateNetError(f"net {net.name}: the node nearest the predriver pin is a gate")

    def place(node):
        if node not in places:
            raise GateNetError(f"net {net.name}: sink node {node} has no place in the .res.ext")
        return places[node]

    fingers = sorted((node for node, found in sinks.items() if all(is_finger(d, net) for d in found)), key=place)
    others = sorted((node for node in sinks if node not in fingers), key=place)
    named = [Sink(f"f{k:02d}", node, sinks[node]) for k, node in enumerate(fingers, 1)]
    named += [Sink(f"g{k:02d}", node, sinks[node]) for k, node in enumerate(others, 1)]
    for sink in named:
        names[sink.node] = sink.name

    def rename(elements):
        return [(names.get(a, a), names.get(b, b), value) for a, b, value in elements]

    poly_elements = [(names.get(device.nodes[0]), names.get(device.nodes[1]), device) for device in poly]
    for first, second, device in poly_elements:
        if first is None or second is None:
            raise GateNetError(f"net {net.name}: poly resistor {device.name} ends on a node that no wiring resistor reaches")
    return NetModel(net, rename(resistors), poly_elements, rename(capacitors), named, drivers, duplicate, distance)


def nearest_node(nodes, places, label, label_um, pin_um, net):
    """The node nearest the predriver's pin, and its distance in um. Magic's places are in Magic's unit, which the
    labelled node's place and the label's place in um give."""
    if label not in places:
        raise GateNetError(f"net {net.name}: the labelled node has no place in the .res.ext")
    units = [um / place for um, place in zip(label_um, places[label]) if place]
    if len(units) != 2 or abs(units[0] - units[1]) > UNIT_AGREEMENT * abs(units[0]):
        raise GateNetError(f"net {net.name}: the label at {label_um} um and its node at {places[label]} give no one unit")
    unit = (units[0] + units[1]) / 2
    placed = [node for node in nodes if node in places]
    if not placed:
        raise GateNetError(f"net {net.name}: no resistor node has a place")
    best = min(placed, key=lambda node: math.dist([unit * value for value in places[node]], pin_um))
    distance = math.dist([unit * value for value in places[best]], pin_um)
    if distance > PIN_REACH_UM:
        raise GateNetError(f"net {net.name}: the nearest node lies {distance:.3g} um from the predriver pin, "
                           f"past {PIN_REACH_UM:g} um")
    return best, distance


@dataclass(frozen=True)
class GateKind:
    model: str
    w: float
    l: float

    def rest(self, swing):
        return 0.0 if self.model.startswith("sky130_fd_pr__nfet") else swing


@dataclass(frozen=True)
class PolyKind:
    w: float
    l: float
    model: str = POLY_RESISTOR


def load_job(gates, resistors, corner, swing, folder):
    bias = pincap.bias_points(0.0, swing, MAX_STEP_V)
    text = bench.environment().get_template("gate_ac.spice.j2").render(
        corner=f"{corner.process}:{corner.temp:g}", models=kit.models(), process=corner.process, temp=corner.temp,
        gates=[{"model": g.model, "w": g.w, "l": g.l, "rest": g.rest(swing)} for g in gates],
        resistors=[{"model": r.model, "w": r.w, "l": r.l} for r in resistors],
        bias=[float(volts) for volts in bias], frequency_low=FREQUENCY_LOW_HZ, frequency_high=FREQUENCY_HIGH_HZ,
        raw_prefix="gate")
    raws = [f"gate_{k}.raw" for k in range(len(bias))]
    return ngspice.Job("gate_loads", Path(folder), text, raws)


def capacitance(frequency, current, where):
    """Capacitance from a source's AC current at the two frequencies, which must agree; the source's branch
    current flows into its positive node, so the gate draws -i."""
    if len(frequency) != 2:
        raise GateNetError(f"{where}: {len(frequency)} frequencies, not two")
    try:
        values = measure.capacitance(frequency, -numpy.asarray(current, complex))
        measure.check_frequency(values[0], values[1], FREQUENCY_AGREEMENT)
    except measure.MeasureError as error:
        raise GateNetError(f"{where}: {error}") from error
    return float(values[0])


def resistance(current, where):
    current = complex(current)
    if not abs(current.real) > 0 or abs(current.imag) > RESISTOR_PHASE_LIMIT * abs(current.real):
        raise GateNetError(f"{where}: current {current} is not that of a resistor")
    return 1.0 / abs(current.real)


def gate_loads(gates, resistors, corner, swing, folder, workers=1):
    """Each gate kind's capacitance over the swing and each poly resistor's value, from one ngspice run."""
    job = load_job(gates, resistors, corner, swing, folder)
    ngspice.run_all([job], workers)
    bias = pincap.bias_points(0.0, swing, MAX_STEP_V)
    curves = {gate: [] for gate in gates}
    ohms = {}
    for k, volts in enumerate(bias):
        vectors = [f"i(vg{n})" for n in range(1, len(gates) + 1)] + [f"i(vp{n})" for n in range(1, len(resistors) + 1)]
        waves = raw.read(job.folder / f"gate_{k}.raw", vectors)
        for n, gate in enumerate(gates, 1):
            curves[gate].append(capacitance(waves["frequency"], waves[f"i(vg{n})"], f"{gate} at {volts:g} V"))
        if k == 0:
            for n, resistor in enumerate(resistors, 1):
                ohms[resistor] = resistance(waves[f"i(vp{n})"][0], f"{resistor}")
    return {gate: pincap.swing_average(bias, curve) for gate, curve in curves.items()}, ohms


def drains_node(net):
    return f"{bench.node(net.copy_net)}drv"


def copy_with_sensed_drains(netlist_path, target, nets, cell=kit.PAD):
    """The characterised copy with each gate net made a port, and the drains and sources of the predriver's
    devices on it moved to a second port, so that a bench can sense their current."""
    lines = Path(netlist_path).read_text().splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise GateNetError(f"{netlist_path} holds {len(heads)} subcircuits {cell}, not one")
    moved = {net.name: 0 for net in nets}
    for k, line in enumerate(lines[heads[0] + 1:], heads[0] + 1):
        if line.startswith("+"):
            raise GateNetError(f"{netlist_path}: continuation lines are not read here ({line[:40]!r})")
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        if "fet" not in words[5]:
            continue
        for net in nets:
            for terminal in (1, 3):
                if words[terminal] == net.copy_net:
                    words[terminal] = drains_node(net)
                    moved[net.name] += 1
        lines[k] = " ".join(words)
    for net in nets:
        if not moved[net.name]:
            raise GateNetError(f"{netlist_path}: no device has its drain or source on {net.copy_net}")
    ports = " ".join(f"{net.copy_net} {drains_node(net)}" for net in nets)
    lines[heads[0]] = f"{lines[heads[0]]}\n+ {ports}"
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target), moved


@dataclass
class Source:
    rise_ohm: float
    fall_ohm: float
    rise_50_ns: float
    fall_50_ns: float


def equivalent_resistance(volts, amps, swing, sense):
    """The predriver's average voltage over its average current while it moves its net from the start of an
    edge to the net's 50 % crossing, both averaged over the net's voltage: pulling up, its device holds
    swing - V, pulling down it holds V. The samples run in time order."""
    volts, amps = numpy.asarray(volts, float), numpy.abs(numpy.asarray(amps, float))
    if sense == "rise":
        across = swing - volts
        order = volts
    elif sense == "fall":
        across = volts
        order = swing - volts
    else:
        raise GateNetError(f"sense {sense} is neither rise nor fall")
    if len(volts) < 3:
        raise GateNetError(f"{sense}: {len(volts)} samples over the half swing, at least 3")
    if numpy.any(numpy.diff(order) < 0):
        raise GateNetError(f"{sense}: the net does not move one way over the half swing")
    # the net's voltage may stand still for a sample, so the averages take a bias that only must not fall
    span = order[-1] - order[0]
    if not span > 0:
        raise GateNetError(f"{sense}: the net does not move over the half swing")
    current = float(numpy.trapezoid(amps, order)) / span
    if not current > MINIMUM_DRIVE_A:
        raise GateNetError(f"{sense}: the predriver gives {current:.3g} A on average, under {MINIMUM_DRIVE_A:g} A")
    return float(numpy.trapezoid(across, order)) / current / span


def half_swing(time, volts, amps, swing, sense, start):
    """The samples of one edge from its start to the net's 50 % crossing, the crossing's time and the edge's
    start."""
    time, volts, amps = (numpy.asarray(vector, float) for vector in (time, volts, amps))
    after = time >= start
    level = swing / 2
    moved = (volts >= level) if sense == "rise" else (volts <= level)
    crossing = numpy.flatnonzero(after & moved)
    if not len(crossing):
        raise GateNetError(f"{sense}: the net never crosses {level:g} V after {start:g} s")
    last = crossing[0]
    first = numpy.flatnonzero(after)[0]
    # the edge starts at the last sample before the crossing where the net is still at its level of the
    # moment OUT moved, which need not be a rail: a net that an earlier edge left on a slow tail goes on from there
    still = numpy.abs(volts[first:last] - volts[first]) <= TRAN_REST_SHARE * swing
    resting = numpy.flatnonzero(still) + first
    if not len(resting):
        raise GateNetError(f"{sense}: the net is already past {level:g} V at the first sample after {start:g} s")
    begin = resting[-1]
    fraction = (level - volts[last - 1]) / (volts[last] - volts[last - 1])
    crossed = time[last - 1] + fraction * (time[last] - time[last - 1])
    return volts[begin:last], amps[begin:last], crossed, time[begin]


def source_job(pad_bench, nets, folder):
    swing_in = pad_bench.swing("OUT")
    ramp = TRAN_OUT_SLEW_NS / 0.6
    text = pad_bench.render(
        "predriver_tran.spice.j2", mode=pad_bench.mode(), oe_n_low=pad_bench.rail("OE_N", 0), swing_in=swing_in,
        delay_ns=TRAN_EDGE_NS, ramp_ns=ramp, width_ns=TRAN_WIDTH_NS, load_pf=TRAN_LOAD_PF, step_ns=TRAN_STEP_NS,
        stop_ns=TRAN_EDGE_NS + 2 * (TRAN_WIDTH_NS + ramp), raw="predriver.raw",
        nets=[{"name": net.name, "node": bench.node(net.copy_net), "drains": bench.node(drains_node(net))}
              for net in nets])
    return ngspice.Job("predriver_sources", Path(folder), text, ["predriver.raw"])


def predriver_sources(pad_bench, nets, folder, workers=1):
    """Each net's predriver output resistance, pulling up and pulling down, from one transient of the pad."""
    job = source_job(pad_bench, nets, folder)
    ngspice.run_all([job], workers)
    return read_sources(job.folder / "predriver.raw", nets, pad_bench.swing("PAD"))


def edge_capacitance(time, volts, amps, swing, sense, start):
    """The charge that the predriver gives its net from the start of an edge to the 50 % crossing, over the
    voltage that the net moves in that time: the load that the whole pad shows the predriver."""
    time, amps = numpy.asarray(time, float), numpy.asarray(amps, float)
    piece_v, _, crossed, began = half_swing(time, volts, amps, swing, sense, start)
    inside = (time >= began) & (time <= crossed)
    charge = abs(float(numpy.trapezoid(amps[inside], time[inside])))
    moved = abs(swing / 2 - piece_v[0])
    if not moved > 0:
        raise GateNetError(f"{sense}: the net does not move before its 50 % crossing")
    return charge / moved


def edge_starts():
    """The times at which OUT starts to rise and to fall in the predriver transient."""
    rising = TRAN_EDGE_NS * 1e-9
    return rising, rising + (TRAN_WIDTH_NS + TRAN_OUT_SLEW_NS / 0.6) * 1e-9


def read_sources(path, nets, swing):
    vectors = {net.name: (f"v({bench.node(net.copy_net)})", f"i(vamm_{net.name})") for net in nets}
    waves = raw.read(path, [vector for pair in vectors.values() for vector in pair])
    time = waves["time"]
    rising_out, falling_out = edge_starts()
    sources = {}
    for net in nets:
        volts, amps = (waves[name] for name in vectors[net.name])

        # OUT rising turns the pull-down fingers off (pd_h falls) and the pull-up fingers on (pu_h_n falls)
        found = {}
        for sense, start in (("fall", rising_out), ("rise", falling_out)):
            piece_v, piece_i, crossed, _ = half_swing(time, volts, amps, swing, sense, start)
            try:
                found[sense] = (equivalent_resistance(piece_v, piece_i, swing, sense), crossed - start)
            except GateNetError as error:
                raise GateNetError(f"{path}: net {net.name}: {error}") from error
        sources[net.name] = Source(float(found["rise"][0]), float(found["fall"][0]), float(found["rise"][1] * 1e9),
                                   float(found["fall"][1] * 1e9))
    return sources


def rounded(value, digits=DIGITS):
    return float(f"{value:.{digits - 1}e}")


def deck_text(models, loads, poly_ohms, sources, header):
    lines = [f"* predriver-to-gate nets of the output driver of {kit.PAD}, written by {GENERATOR}; do not edit",
             *[f"* {line}" for line in header], "*"]
    for model in models:
        net = model.net
        source = sources[net.name]
        gate_f = sum(loads[GateKind(d.model, d.params["w"], d.params["l"])] for s in model.sinks for d in s.devices)
        total_r = sum(r for _, _, r in model.resistors) + sum(poly_ohms[PolyKind(d.params["w"], d.params["l"])]
                                                              for _, _, d in model.poly)
        lines += [
            f"* net {net.name}: predriver pin {net.pin} of {PIN_CELL} to {len(model.fingers)} finger gates of "
            f"{net.driver} w={FINGER_W_UM:g} l={FINGER_L_UM:g} and {sum(s.name.startswith('g') for s in model.sinks)} other gates",
            f"* net {net.name}: {len(model.resistors)} wiring resistors and {len(model.poly)} poly resistors, "
            f"{total_r:.6g} ohm in all; wiring {model.wiring_f * 1e15:.6g} fF, gates {gate_f * 1e15:.6g} fF; "
            f"driven at the node {model.pin_distance_um:.2g} um from the predriver pin",
            f"* source_ohm {net.name} rise={rounded(source.rise_ohm):g} fall={rounded(source.fall_ohm):g}",
        ]
        for sink in model.sinks:
            devices = ", ".join(f"{d.name} {d.model} w={d.params['w']:g} l={d.params['l']:g}" for d in sink.devices)
            lines.append(f"* {net.name} {sink.name}: {devices}")
        lines.append(f".subckt {net.name} pin {' '.join(sink.name for sink in model.sinks)}")
        lines += [f"R{k} {a} {b} {ohms:.6g}" for k, (a, b, ohms) in enumerate(model.resistors, 1)]
        lines += [f"RP{k} {a} {b} {rounded(poly_ohms[PolyKind(d.params['w'], d.params['l'])]):g}"
                  for k, (a, b, d) in enumerate(model.poly, 1)]
        lines += [f"C{k} {a} {b} {farads:.6g}" for k, (a, b, farads) in enumerate(model.capacitors, 1)]
        for sink in model.sinks:
            farads = sum(loads[GateKind(d.model, d.params["w"], d.params["l"])] for d in sink.devices)
            lines.append(f"CG_{sink.name} {sink.name} 0 {rounded(farads):g}")
        lines += [f".ends {net.name}", "*"]
    return "\n".join(lines) + "\n"


SOURCE_LINE = re.compile(r"^\*\s*source_ohm\s+(\S+)\s+rise=(\S+)\s+fall=(\S+)\s*$", re.M)


def deck_sources(deck, name):
    """The predriver's output resistances that the deck states for one net, rise then fall."""
    deck = Path(deck)
    if not deck.is_file():
        raise GateNetError(f"deck {deck} is missing")
    found = [match for match in SOURCE_LINE.finditer(deck.read_text()) if match.group(1).lower() == name.lower()]
    if len(found) != 1:
        raise GateNetError(f"deck {deck} states the source of net {name} {len(found)} times, not once")
    try:
        values = [float(found[0].group(2)), float(found[0].group(3))]
    except ValueError:
        raise GateNetError(f"deck {deck}: source line {found[0].group(0)!r} does not parse") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise GateNetError(f"deck {deck}: source of net {name} is not a finite value above zero")
    return values


def build(out, corner_text="tt:25", workers=1, nets=NETS):
    """Cut, extract, measure and write the deck into out/gatenet; returns its path and the models."""
    from knownpad import flow

    corner = corners.parse_corners(corner_text)[0]
    folder = Path(out) / "gatenet"
    folder.mkdir(parents=True, exist_ok=True)
    files = flow.paths(out)
    layout = files["extraction"].with_suffix(".gds")
    labels, pins, markers = cut_layout(layout, folder / "cut.gds", nets)
    spice, res_ext = run_magic(folder, folder / "cut.gds", [net.label for net in nets])
    extraction = read_extraction(spice)
    positions = read_places(res_ext)
    substrate = read_substrate(res_ext.with_name(f"{kit.PAD}.ext"))
    shares = read_node_capacitance(res_ext)
    models = [net_model(extraction, positions, net, substrate, labels[net.label], pins[net.label], shares)
              for net in nets]

    ported, _ = copy_with_sensed_drains(files["extracted"], folder / "ported.spice", nets)
    pad_bench = bench.Bench.load(corner, ported, "extracted")
    swing = pad_bench.swing("PAD")
    gates = sorted({GateKind(d.model, d.params["w"], d.params["l"]) for m in models for s in m.sinks for d in s.devices},
                   key=lambda kind: (kind.model, kind.w, kind.l))
    polys = sorted({PolyKind(d.params["w"], d.params["l"]) for m in models for _, _, d in m.poly},
                   key=lambda kind: (kind.w, kind.l))
    loads, poly_ohms = gate_loads(gates, polys, corner, swing, folder / "loads", workers)
    sources = predriver_sources(pad_bench, nets, folder / "predriver", workers)

    header = [
        f"made by `knownpad gatenet` from {layout.name}, the sign-off command's GDS of the pad: flattened, the "
        f"{markers} metal tie markers and every label taken out, and one label placed on each net at its pin of "
        f"{LABEL_CELL}",
        f"Magic extresist (tolerance {EXTRESIST_TOLERANCE:g}, threshold 0) and ext2spice with extresist on; of the "
        "two copies of each coupling capacitor that ext2spice writes, the one spread over the resistor nodes is kept, "
        "and every capacitor to another net or to the substrate is grounded here",
        f"each net is driven at its resistor node nearest the predriver's pin of {PIN_CELL}",
        f"gate loads: each device's gate capacitance averaged over 0 to {swing:g} V at {corner.process}:{corner.temp:g} "
        f"(AC at {FREQUENCY_LOW_HZ:g} and {FREQUENCY_HIGH_HZ:g} Hz, drain, source and bulk on their rail)",
        f"source_ohm: the predriver's average V/I from the start of each edge of its net to the net's 50 % "
        f"crossing, in one transient of {files['extracted'].name} (OUT edges of {TRAN_OUT_SLEW_NS:g} ns, PAD at "
        f"{TRAN_LOAD_PF:g} pF)",
    ]
    text = deck_text(models, loads, poly_ohms, sources, header)
    deck = folder / DECK_NAME
    deck.write_text(text)
    return Built(deck, models, loads, poly_ohms, sources, pins)


@dataclass
class Built:
    deck: Path
    models: list
    loads: dict
    poly_ohms: dict
    sources: dict
    places: dict


def summary_lines(built):
    lines = []
    for model in built.models:
        source = built.sources[model.net.name]
        lines.append(f"net {model.net.name}: {len(model.sinks)} sinks holding {len(model.fingers)} fingers, "
                     f"{len(model.resistors)} wiring resistors, wiring {model.wiring_f * 1e15:.4g} fF; predriver "
                     f"{source.rise_ohm:.4g} ohm rising, {source.fall_ohm:.4g} ohm falling")
    for kind, farads in built.loads.items():
        lines.append(f"gate of {kind.model} w={kind.w:g} l={kind.l:g}: {farads * 1e15:.4g} fF over the swing")
    lines.append(f"wrote {built.deck}")
    return lines


def kit_sheet_resistance(corner_process="tt"):
    """R_sheet of the kit's poly, sw_rp1 of its nominal resistor parameters, in ohm per square."""
    path = kit.kit_dir() / "libs.tech/combined/continuous/parameters_res_nom.spice"
    if not path.is_file():
        raise GateNetError(f"{path} is missing")
    found = re.search(r"^\.param\s+sw_rp1\s*=\s*\{\s*([0-9.eE+-]+)\s*\+\s*corner_factor", path.read_text(), re.M)
    if found is None:
        raise GateNetError(f"{path} gives no sw_rp1")
    return float(found.group(1))


def distributed_gate(sheet_ohm, width_um, length_um, fingers, ends):
    """Rg = R_sheet x W/(N x L), and the effective resistance Rg/3 from one end or Rg/12 from both ends
    (Implementation Technology, Sections 6.2.2.5 and 6.2.3.2)."""
    if fingers < 1 or ends not in (1, 2):
        raise GateNetError(f"{fingers} fingers contacted at {ends} ends cannot be a distributed gate")
    rg = sheet_ohm * width_um / (fingers * length_um)
    return rg, rg / (3 if ends == 1 else 12)


def net_results(deck, folder, workers, nets=NETS):
    """Every gate net of the deck reduced and checked through the predriver's output resistance, rising and
    falling; a net whose model is not realisable is kept with its error."""
    from knownpad import moments, reduction, spef

    folder = Path(folder)
    cases = [(net, moments.read_net(deck, net.name), deck_sources(deck, net.name)) for net in nets]
    jobs = [reduction.ac_job(read, deck, folder / net.name / "ac") for net, read, _ in cases]
    ngspice.run_all(jobs, workers)

    records, planned = [], []
    for (net, read, sources), job in zip(cases, jobs):
        fit, frequency, admittance = reduction.fitted(read, job.folder / reduction.AC_RAW)
        exact = moments.exact(read)
        record = {"name": net.name, "net": read, "sources": dict(zip(("rise", "fall"), sources)),
                  "r_eff_fit": moments.effective_resistance(*fit.y[:2]),
                  "r_eff_exact": moments.effective_resistance(*exact.y[:2]),
                  "worst_moment": reduction.worst_moment(fit, exact),
                  "worst_pi": reduction.worst_element(moments.pi_elements(*fit.y), moments.pi_elements(*exact.y)),
                  "fit": fit, "opensta": None, "delays": {}, "error": None}
        records.append(record)
        try:
            pi, sinks = reduction.reduced_model(read, fit)
        except moments.ReduceError as error:
            record["error"] = str(error)
            continue
        record["pi"] = pi

        # through the predriver the net's resistance hardly shows, so a source of the net's R_eff probes
        # the sink models as well
        record["sources"]["probe"] = record["r_eff_fit"]
        for sense, source in record["sources"].items():
            planned.append((record, sense, reduction.tran_job(read, deck, pi, sinks, source,
                                                              folder / net.name / f"tran_{sense}")))
    ngspice.run_all([job for *_, job in planned], workers)
    for record, sense, job in planned:
        record["delays"][sense] = reduction.sink_delays(record["net"], job.folder / reduction.TRAN_RAW)

    for record in records:
        if record["error"]:
            continue
        written = spef.write(record["net"], folder / record["name"] / "sta")
        sta_pi = spef.sta_reduction(folder / record["name"] / "sta", *written)
        record["opensta"] = reduction.worst_element(sta_pi, record["pi"])
        record["opensta_pi"] = sta_pi
    return records


def net_misses(records):
    """Keys and reasons of every check of the gate nets that missed, in the form of signoff/pending."""
    from knownpad import reduction

    found = []
    for record in records:
        name = record["name"]
        if record["error"]:
            found.append((f"reduce:gate_{name}:model", record["error"]))
            continue
        if abs(record["worst_pi"][3]) > reduction.PI_TOLERANCE:
            element, value, expected, error = record["worst_pi"]
            found.append((f"reduce:gate_{name}:exact", f"{element} from the AC fit is {value:.6g} against "
                                                       f"{expected:.6g} from the exact moments, {100 * error:+.3g} %"))
        if record["opensta"] is not None and abs(record["opensta"][3]) > reduction.PI_TOLERANCE:
            element, value, expected, error = record["opensta"]
            found.append((f"reduce:gate_{name}:opensta", f"OpenSTA's {element} is {value:.6g} against "
                                                         f"{expected:.6g} from the AC fit, {100 * error:+.3g} %"))
        for sense, delays in record["delays"].items():
            for delay in delays:
                if delay.share > 1:
                    found.append((f"reduce:gate_{name}:{sense}:{delay.sink}",
                                  f"sink {delay.sink} misses the full net by {delay.error * 1e12:+.2f} ps of "
                                  f"{delay.full * 1e12:.1f} ps through {record['sources'][sense]:g} ohm"))
    return found


def ends_of(layout, nets=NETS):
    """Each driver cell's gates by size, with how many ends of each carry contacts, for every net's driver."""
    return {net.driver: finger_ends(layout, DRIVER_CELLS[net.driver]) for net in nets}


SINK_LINE = re.compile(r"^\*\s*(\S+)\s+([fg]\d+):\s*(.*)$", re.M)


def deck_fingers(deck, net):
    """How many driver fingers the deck's sink lines list for one net."""
    count = 0
    for name, _, devices in SINK_LINE.findall(Path(deck).read_text()):
        if name.lower() != net.name:
            continue
        for device in devices.split(", "):
            words = device.split()
            if len(words) != 4:
                raise GateNetError(f"deck {deck}: sink line device {device!r} does not parse")
            params = _params(words[2:], device)
            count += is_finger(Device(words[0], words[1], [], params), net)
    if not count:
        raise GateNetError(f"deck {deck} lists no finger of net {net.name}")
    return count


SOURCE_NAMES = {"rise": "predriver rising", "fall": "predriver falling", "probe": "the net's R_eff"}


def error_shares(records):
    """Every sink's delay error as a share of 5 % or 2 ps, for each source, over every net."""
    shares = {sense: [] for sense in SOURCE_NAMES}
    for record in records:
        for sense, delays in record["delays"].items():
            shares[sense] += [delay.share for delay in delays]
    return shares


def plot_errors(records, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    shares = error_shares(records)
    top = max(1.0, *[max(values, default=0.0) for values in shares.values()])
    figure, axis = pyplot.subplots(figsize=(6, 4))
    axis.hist([shares[sense] for sense in SOURCE_NAMES], bins=numpy.linspace(0, top, 41), stacked=True,
              label=[f"through {name}" for name in SOURCE_NAMES.values()])
    axis.axvline(1.0, color="black", linestyle="--", linewidth=1)
    axis.set_xlabel("sink delay error of the reduced model, share of 5 % or 2 ps")
    axis.set_ylabel("sinks of the four nets")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def report_text(records, deck, ends, sheet_ohm, run):
    from knownpad import reduction

    lines = [
        "# Predriver-to-gate nets of the output driver", "",
        f"Each gate net of the strong output driver of {kit.PAD} runs from a pin of the predriver in {PIN_CELL} "
        "through sky130_fd_io__gpiov2_opath and the driver subcell to the gates of its fingers. The four nets come "
        f"from one extraction with resistance of the whole pad, written to `{deck}` by `knownpad gatenet` with every "
        "gate as a named sink loaded by its gate capacitance, and with the predriver's output resistance, rising and "
        "falling, stated for each net.", "",
        f"Made by `{run}`.", "",
        "## Extraction", "",
        "The sign-off command's GDS of the pad is flattened in KLayout, the metal tie markers of li1 to met5 "
        "(datatypes 13 and 15 of layers 67 to 72) and every label are taken out, and one label is placed on each "
        f"net at its pin of {LABEL_CELL}. Magic extracts the flat cell, runs extresist on the four labelled nets "
        "and writes them with ext2spice. Each net is driven at its resistor node nearest the predriver's pin of "
        f"{PIN_CELL}. ext2spice writes every coupling capacitor of a net twice, once on the labelled node to the "
        "other net and once spread over the resistor nodes to the substrate, and the deck keeps the spread copy. "
        "Every capacitor to another net or to the substrate is grounded in the deck. The wiring capacitance that "
        "is left agrees with the sign-off command's extraction without resistance (tests/test_gate_net.py).", "",
        "Routes that were tried and failed:", "",
        "| Route | Result |", "|---|---|",
        "| the sign-off command's extraction with `parasitics = \"rc\"` | Magic stops on signal 11 in extresist while "
        "it reads the flat extraction: a metal resistor device (sky130_fd_pr__res_generic_m1 or _m2, made by the tie "
        "markers) names a terminal node that extresist does not find (ResNodeAddDevice in a debugger's backtrace) |",
        "| Magic's flatten of sky130_fd_io__gpio_opathv2 from the kit's .mag views, extresist on one net | the same "
        "stop on the metal resistor devices |",
        "| the same flatten with the tie markers taken out of its GDS | extresist runs for the pull-up nets but stops "
        "on signal 11 for the pull-down nets in ResExtractNet, with the hierarchical labels that flatten keeps. With "
        "`flatten -nolabels` and one added label it completes, but 124 cells of that hierarchy (contact and via "
        "arrays among them) hold no paint in their .mag views, only a pointer into the kit's GDS, so that flatten "
        "leaves them out |",
        "| the whole pad's GDS with each label at the predriver pin | completes, but extresist puts all eight finger "
        "gates of pd_h2 on the labelled node itself, with no resistance between them and the predriver |",
        "| the whole pad's GDS with each label at the driver cell's pin (used) | completes in about 25 s |",
        "", "## Nets", "",
        "| Net | Sinks | Fingers | Resistors | Total R | Wiring C | Gate C | Total C | Predriver rising | "
        "Predriver falling |", "|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        net = record["net"]
        lines.append(f"| {record['name']} | {len(net.sinks)} | {record['fingers']} | {len(net.resistors)} | "
                     f"{net.total_resistance:.5g} ohm | {record['wiring_f'] * 1e15:.4g} fF | "
                     f"{record['gate_f'] * 1e15:.4g} fF | {(record['wiring_f'] + record['gate_f']) * 1e15:.4g} fF | "
                     f"{record['sources']['rise']:.4g} ohm | "
                     f"{record['sources']['fall']:.4g} ohm |")
    lines += [
        "", "Total R is the sum of the net's resistors, with the two poly resistors of each pull-up net. Gate C is the sum of the sinks' gate "
        "capacitance, each device's charge over the swing from an AC sweep of its gate. The predriver resistance is "
        "its average voltage over its average current from the start of the net's edge to its 50 % crossing, in one "
        f"transient of the whole pad with OUT edges of {TRAN_OUT_SLEW_NS:g} ns and {TRAN_LOAD_PF:g} pF on PAD.", "",
        "## Reduction", "",
        "Each net is reduced by `knownpad reduce` as the ladders are. The reduced model (pi model and a two-moment "
        "model of every sink) is judged against the full net in ngspice, both driven through the predriver's "
        "resistance by one ramp, on every sink, within 5 % or 2 ps, whichever is larger.", "",
        "| Net | R_eff (AC fit) | R_eff (exact) | C_near | R_pi | C_far | pi against exact | pi against OpenSTA | "
        "worst sink rising | worst sink falling | worst sink through R_eff |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        if record["error"]:
            lines.append(f"| {record['name']} | {record['r_eff_fit']:.5g} ohm | {record['r_eff_exact']:.5g} ohm | "
                         f"model not realisable: {record['error']} | | | | | | |")
            continue
        pi = record["pi"]
        opensta = (f"{100 * record['opensta'][3]:+.3g} % ({record['opensta'][0]})" if record["opensta"] else "not run")
        worst = {}
        for sense, delays in record["delays"].items():
            found = reduction.worst_sink(delays)
            worst[sense] = (f"{found.sink}, {found.full * 1e12:.4g} ps, {100 * found.error / found.full:+.2g} % "
                            f"({found.share:.2f})")
        lines.append(f"| {record['name']} | {record['r_eff_fit']:.5g} ohm | {record['r_eff_exact']:.5g} ohm | "
                     f"{pi.c_near * 1e15:.4g} fF | {pi.r_pi:.4g} ohm | {pi.c_far * 1e15:.4g} fF | "
                     f"{100 * record['worst_pi'][3]:+.2g} % ({record['worst_pi'][0]}) | {opensta} | "
                     f"{worst.get('rise', 'not run')} | {worst.get('fall', 'not run')} | "
                     f"{worst.get('probe', 'not run')} |")
    elmore = {record["name"]: record["fit"].elmore for record in records}
    lines += ["", "A sink column gives the worst sink, its delay in the full net, the reduced model's error and, in "
                  "parentheses, the error's share of 5 % or 2 ps; above 1 is a miss. The histogram holds every sink "
                  "of every net through each source, and the dashed line is the bound.", "",
              "![sink errors](gate-net.png)", "",
              "The Elmore delays of the sinks, from the net's driving point, are:", "",
              "| Net | Shortest | Longest |", "|---|---|---|"]
    for name, delays in elmore.items():
        lines.append(f"| {name} | {min(delays.values()) * 1e12:.4g} ps | {max(delays.values()) * 1e12:.4g} ps |")
    lines += ["", "Through the predriver's resistance every sink's delay is mostly the predriver's time "
                  "constant, so that check holds for almost any model whose total capacitance is right. The same "
                  "check through a source of the net's R_eff, within the same bound, is what tests the pi and "
                  "sink models here.", ""]
    lines += ["## Effective resistance against the distributed gate", "",
              f"Rg = R_sheet x W/(N x L) (Implementation Technology, Sections 6.2.2.5 and 6.2.3.2) with the kit's "
              f"poly sheet resistance of {sheet_ohm:g} ohm per square (sw_rp1) and fingers of W = {FINGER_W_UM:g} um "
              f"and L = {FINGER_L_UM:g} um. In the layout, "]
    described = []
    for driver, found in ends.items():
        for size, counts in found.items():
            kinds = sorted(set(counts))
            described.append(f"the {len(counts)} gates of {size[0]:g} by {size[1]:g} um in {DRIVER_CELLS[driver]} "
                             f"are contacted at {' or '.join(str(k) for k in kinds)} ends")
    lines[-1] += " and ".join(described) + ", so the distributed gate's figure is Rg/12 where both ends are contacted."
    lines += ["", "| Net | Fingers N | Rg | Rg/3 or Rg/12 | R_eff | R_eff over it | R_eff, gate branches shorted |",
              "|---|---|---|---|---|---|---|"]
    for record in records:
        rg, limit = record["rg"]
        lines.append(f"| {record['name']} | {record['fingers']} | {rg:.4g} ohm | {limit:.4g} ohm | "
                     f"{record['r_eff_fit']:.4g} ohm | {record['r_eff_fit'] / limit:.3g} | "
                     f"{record['r_eff_wiring']:.4g} ohm |")
    lines += ["", "The formula counts only the poly of the fingers and neglects the wiring between them and the "
                  "predriver (Implementation Technology, Section 6.2.5.1). The last column splits R_eff: it is R_eff "
                  "from the exact moments with every resistor that reaches a gate shorted, so it holds the metal, "
                  "contacts and poly straps between the predriver and the fingers, and the rest of R_eff lies in the "
                  "branches to the gates.", ""]
    branches = [record["r_eff_fit"] - record["r_eff_wiring"] for record in records]
    lines += [f"The wiring holds {min(r['r_eff_wiring'] / r['r_eff_fit'] for r in records) * 100:.0f} % or more of "
              f"R_eff, so R_eff stands far above Rg/12, which leaves the wiring out. The branches to the gates add "
              f"{min(branches):.3g} to {max(branches):.3g} ohm, a few times Rg/12, because Magic's extresist "
              "reaches each gate through one branch to one point of it, where a finger contacted at both ends has "
              "R_sheet x W/(12 L) by itself in the distributed model.", ""]
    return "\n".join(lines)


def deck_capacitance(deck, name):
    """The wiring capacitance of one net of the deck and its gates' capacitance, in F."""
    from knownpad import netlist

    cells = {cell.lower(): subckt for cell, subckt in netlist.read_spice(Path(deck)).items()}
    if name.lower() not in cells:
        raise GateNetError(f"deck {deck} holds no net {name}")
    wiring = gates = 0.0
    for line in cells[name.lower()].lines:
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        farads = spice_number(words[3])
        if words[0].upper().startswith("CG_"):
            gates += farads
        else:
            wiring += farads
    return wiring, gates


# a resistor shorted for the split of R_eff keeps this value, so the net's matrices stay regular
SHORT_OHM = 1e-6


def wiring_resistance(net):
    """R_eff of the net from its exact moments with every resistor that reaches a sink shorted: the part of
    R_eff that lies in the wiring, short of the branch to each gate."""
    from knownpad import moments

    sinks = set(net.sinks)
    shorted = [(first, second, SHORT_OHM if first in sinks or second in sinks else ohms)
               for first, second, ohms in net.resistors]
    exact = moments.exact(moments.Net(net.name, net.drive, net.sinks, shorted, net.capacitors))
    return moments.effective_resistance(*exact.y[:2])


def gate_report(deck, folder, layout, workers, run):
    """Every net of the deck reduced and checked, with its figures against the distributed gate; returns the
    report's text, the records and the misses."""
    records = net_results(deck, folder, workers)
    ends = ends_of(layout)
    sheet = kit_sheet_resistance()
    for record in records:
        net = find_net(record["name"])
        record["fingers"] = deck_fingers(deck, net)
        record["wiring_f"], record["gate_f"] = deck_capacitance(deck, net.name)
        contacted = sorted({end for counts in ends[net.driver].values() for end in counts})
        if len(contacted) != 1:
            raise GateNetError(f"the gates of {DRIVER_CELLS[net.driver]} are contacted at {contacted} ends, not all alike")
        record["rg"] = distributed_gate(sheet, FINGER_W_UM, FINGER_L_UM, record["fingers"], contacted[0])
        record["r_eff_wiring"] = wiring_resistance(record["net"])
    text = report_text(records, deck, ends, sheet, run)
    misses = net_misses(records)
    text += "\n".join(["", "## Misses", "", f"{len(misses)} checks miss, and each stands in signoff/pending:", "",
                        *([f"- {key}: {reason}" for key, reason in misses] or ["- none"])]) + "\n"
    return text, records, misses


if __name__ == "__main__":
    import argparse
    import os

    parser = argparse.ArgumentParser(prog="python -m knownpad.gatenet")
    parser.add_argument("report", type=Path)
    parser.add_argument("--deck", default=Path("tests/cases") / DECK_NAME, type=Path)
    parser.add_argument("--out", default=Path("build"), type=Path)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()
    layout = args.out / "extracted" / f"{kit.PAD}.gds"
    text, records, _ = gate_report(args.deck, args.out / "runs" / "gatenet", layout, args.workers,
                                   f"make gatenet-report (python -m knownpad.gatenet {args.report})")
    args.report.write_text(text)
    plot_errors(records, args.report.with_suffix(".png"))
    print(f"wrote {args.report} and {args.report.with_suffix('.png')}")


# a gate ramp this slow draws its charge and no more; the step resolves it in this many points
CHARGE_RAMP_S = 1e-6
CHARGE_POINTS = 2000


def gate_charge(kind, corner, swing, folder):
    """A second simulation of one gate's capacitance: the charge that a slow ramp across the swing draws, over
    the swing."""
    text = bench.environment().get_template("gate_tran.spice.j2").render(
        corner=f"{corner.process}:{corner.temp:g}", models=kit.models(), process=corner.process, temp=corner.temp,
        model=kind.model, w=kind.w, l=kind.l, rest=kind.rest(swing), swing=swing, ramp=CHARGE_RAMP_S,
        step=CHARGE_RAMP_S / CHARGE_POINTS, raw="charge.raw")
    job = ngspice.Job("gate_charge", Path(folder), text, ["charge.raw"])
    ngspice.run_all([job], 1)
    waves = raw.read(job.folder / "charge.raw", ["i(vg)"])
    charge = abs(float(numpy.trapezoid(waves["i(vg)"], waves["time"])))
    return charge / swing


# the kit's metal short token; its two nets are one
SHORT_TOKEN = "sky130_fd_io__tk_em2s"
SCHEMATIC_DRIVERS = {NFET: "sky130_fd_io__gpiov2_pddrvr_strong", PFET: "sky130_fd_io__gpio_pudrvr_strong"}


def schematic_fingers(spice, net):
    """How many fingers the kit's schematic of the strong driver puts on the net's pin: its units on the pin or
    on a net shorted to it by a metal token, each with the m of its transistor."""
    from knownpad import netlist

    cells = netlist.read_spice(spice)
    name = SCHEMATIC_DRIVERS[net.driver]
    if name not in cells:
        raise GateNetError(f"{spice} holds no {name}")
    joined = {}

    def root(node):
        while joined.get(node, node) != node:
            node = joined[node]
        return node

    units = []
    for _, line in cells[name].instances():
        nodes = [word for word in line.split()[1:] if "=" not in word]
        if nodes[-1] == SHORT_TOKEN:
            joined[root(nodes[0])] = root(nodes[1])
        elif nodes[-1] in cells and any(port.upper().endswith("GIN") for port in cells[nodes[-1]].ports):
            units.append(nodes)
    count = 0
    for nodes in units:
        unit = cells[nodes[-1]]
        gate = unit.ports.index(next(port for port in unit.ports if port.upper().endswith("GIN")))
        if root(nodes[gate]) != root(net.pin):
            continue
        for _, line in unit.instances():
            words = line.split()
            if words[-1] != net.driver and net.driver not in words:
                continue
            factors = [spice_number(word.split("=")[1]) for word in words if word.lower().startswith("m=")]
            count += int(factors[0]) if factors else 1
    if not count:
        raise GateNetError(f"{name} of {spice} puts no finger on {net.pin}")
    return count
