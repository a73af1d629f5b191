"""Everything a deck needs to bias the pad in its configured mode at one corner."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from knownpad import corners, kit

DECKS = Path(__file__).with_name("decks")

# strong push-pull output, CMOS input threshold; 1 is the pin's related power rail
MODE = {
    "DM[2]": 1, "DM[1]": 1, "DM[0]": 0,
    "SLOW": 0, "VTRIP_SEL": 0,
    "ENABLE_H": 1, "ENABLE_INP_H": 1, "ENABLE_VDDA_H": 1, "ENABLE_VSWITCH_H": 1, "HLD_H_N": 1,
    "ENABLE_VDDIO": 1,
    "HLD_OVR": 0, "INP_DIS": 0, "IB_MODE_SEL": 0, "ANALOG_EN": 0, "ANALOG_POL": 0, "ANALOG_SEL": 0,
}
# the kit's conditions of the configured mode: OUT to PAD holds OE_N low, the OE_N arcs name the mode alone
OE_N_WHEN = "DM[2] & DM[1] & !DM[0] & !SLOW"
MODE_WHEN = "!OE_N & " + OE_N_WHEN
INPUT_WHEN = "!IB_MODE_SEL & !VTRIP_SEL"

# every deck names KLU as its matrix solver: ngspice 45 has it built in but starts on Sparse 1.3, and KLU gives
# the same values in about half the analysis time (reports/solver.md)
SOLVER = "klu"
# the combined models need rshunt to reach an operating point: the isolated p-wells of the
# deep n-well devices (nets w_*) have no tie in the extraction
OPTIONS = f"{SOLVER} rshunt=1e12"


class BenchError(Exception):
    pass


def node(name):
    return re.sub(r"\W", "_", name)


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["node"] = node
    env.globals["solver"] = SOLVER
    return env


def subckt_ports(netlist_path, cell=kit.PAD):
    text = Path(netlist_path).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+((?:.*\n\+.*)*.*)$", text, re.I | re.M)
    if found is None:
        raise BenchError(f"{netlist_path} holds no subcircuit {cell}")
    words = found.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


@dataclass
class Bench:
    corner: corners.Corner
    header: kit.KitHeader
    netlist: Path
    netlist_class: str
    ports: list = field(default_factory=list)
    options: str = OPTIONS
    models: Path = field(default_factory=lambda: kit.models())

    @classmethod
    def load(cls, corner, netlist, netlist_class, models=None):
        """The bench of one corner, on the kit's combined models unless a study names another library."""
        header = kit.read_header(corners.header_file(corner))
        bench = cls(corner, header, Path(netlist).resolve(), netlist_class)
        if models is not None:
            bench.models = corners.model_file(models, corner.process)
        bench.ports = subckt_ports(bench.netlist)
        missing = sorted(set(kit.supplies(header)) - set(bench.ports))
        if missing:
            raise BenchError(f"{netlist}: supply ports {', '.join(missing)} are missing")
        return bench

    @property
    def supplies(self):
        return kit.supplies(self.header)

    def rail_pin(self, pin, level=1):
        entry = self.header.pins.get(pin)
        if entry is None:
            raise BenchError(f"pin {pin} is not in the kit header {self.header.path.name}")
        return entry.related_power_pin if level else entry.related_ground_pin

    def rail(self, pin, level=1):
        return self.supplies[self.rail_pin(pin, level)]

    def swing(self, pin):
        return self.rail(pin, 1) - self.rail(pin, 0)

    def mode(self, overrides=None, without=()):
        levels = {pin: self.rail(pin, level) for pin, level in MODE.items()}
        levels.update(overrides or {})
        return {pin: volts for pin, volts in levels.items() if pin not in without}

    def context(self, **extra):
        context = {
            "cell": kit.PAD,
            "corner": f"{self.corner.process}:{self.corner.temp:g}",
            "netlist_class": self.netlist_class,
            "models": self.models,
            "process": self.corner.process,
            "netlist": self.netlist,
            "temp": self.corner.temp,
            "options": self.options,
            "supplies": self.supplies,
            "ports": self.ports,
        }
        context.update(extra)
        return context

    def render(self, template, **extra):
        return environment().get_template(template).render(**self.context(**extra))
