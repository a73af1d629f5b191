"""Driving-point and transfer moments of an RC net, its pi model, Elmore delays and effective resistance."""

import heapq
import math
from dataclasses import dataclass
from pathlib import Path

import numpy
import scipy.linalg

from knownpad import netlist
from knownpad.characterised import spice_number

GROUND = {"0", "gnd"}

# the fit band in omega times the net's time constant (the largest resistance of a shortest path from the
# driving point to a node, times the total C); no node's resistance from the drive exceeds its shortest path,
# so this bounds every time constant of a net of grounded capacitors and the series converges over the band
BAND = (0.01, 0.3)
POINTS_PER_DECADE = 20

# fitted and exact moments must agree this closely; the series beyond y3 is fitted too, so what is
# left is the AC solution's own rounding
MOMENT_TOLERANCE = 1e-4


class ReduceError(Exception):
    pass


@dataclass
class Net:
    name: str
    drive: str
    sinks: list
    resistors: list
    capacitors: list

    @property
    def total_resistance(self):
        return sum(ohms for _, _, ohms in self.resistors)

    @property
    def total_capacitance(self):
        return sum(farads for _, _, farads in self.capacitors)

    @property
    def path_resistance(self):
        """The largest resistance of a shortest path from the driving point to any node."""
        links = {}
        for first, second, ohms in self.resistors:
            links.setdefault(first, []).append((second, ohms))
            links.setdefault(second, []).append((first, ohms))
        distance = {self.drive: 0.0}
        queue = [(0.0, self.drive)]
        while queue:
            here, node = heapq.heappop(queue)
            if here > distance[node]:
                continue
            for there, ohms in links.get(node, []):
                if here + ohms < distance.get(there, math.inf):
                    distance[there] = here + ohms
                    heapq.heappush(queue, (here + ohms, there))
        return max(distance.values())

    @property
    def time_constant(self):
        return self.path_resistance * self.total_capacitance

    @property
    def nodes(self):
        names = {node for first, second, _ in self.resistors + self.capacitors for node in (first, second)}
        return sorted(names - GROUND - {self.drive})


def read_net(deck, name):
    """The R and C elements of subcircuit NAME; its first port is the driving point and the rest are sinks."""
    deck = Path(deck)
    if not deck.is_file():
        raise ReduceError(f"deck {deck} is missing")
    cells = {cell.lower(): subckt for cell, subckt in netlist.read_spice(deck).items()}
    if name.lower() not in cells:
        raise ReduceError(f"deck {deck} holds no subcircuit {name}; it holds {', '.join(sorted(cells)) or 'none'}")
    subckt = cells[name.lower()]
    if len(subckt.ports) < 2:
        raise ReduceError(f"net {name} needs a driving point and at least one sink, not ports {subckt.ports}")

    resistors, capacitors = [], []
    for line in subckt.lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind not in "RC" or len(words) < 4:
            raise ReduceError(f"net {name}: {line!r} is not a resistor or capacitor line")
        try:
            value = spice_number(words[3])
        except netlist.NetlistError as error:
            raise ReduceError(f"net {name}: {line!r}: {error}") from error
        if not value > 0:
            raise ReduceError(f"net {name}: {line!r} has a value that is not positive")
        first, second = words[1].lower(), words[2].lower()
        if first == second or (first in GROUND and second in GROUND):
            raise ReduceError(f"net {name}: {line!r} has both ends on one node")
        if kind == "R":
            if first in GROUND or second in GROUND:
                raise ReduceError(f"net {name}: {line!r} is a resistive path to ground")
            resistors.append((first, second, value))
        else:
            capacitors.append((first, second, value))

    drive, *sinks = [port.lower() for port in subckt.ports]
    if len({port.lower() for port in subckt.ports}) != len(subckt.ports):
        raise ReduceError(f"net {name}: a port is named twice in {' '.join(subckt.ports)}")
    net = Net(name, drive, sinks, resistors, capacitors)
    _check_connected(net)
    return net


def _check_connected(net):
    reached, frontier = {net.drive}, [net.drive]
    while frontier:
        node = frontier.pop()
        for first, second, _ in net.resistors:
            for here, there in ((first, second), (second, first)):
                if here == node and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    floating = [node for node in net.nodes if node not in reached]
    if floating:
        raise ReduceError(f"net {net.name}: nodes {', '.join(floating[:5])} are not reached from {net.drive} "
                          f"through resistors")
    missing = [sink for sink in net.sinks if sink not in reached]
    if missing:
        raise ReduceError(f"net {net.name}: sinks {', '.join(missing)} are not nodes of the net")


@dataclass
class Moments:
    y: tuple
    sinks: dict

    @property
    def elmore(self):
        return {sink: -m1 for sink, (m1, _) in self.sinks.items()}


def exact(net):
    """Moments from the conductance and capacitance matrices, with the driving point held by a source."""
    names = [net.drive] + net.nodes
    index = {node: number for number, node in enumerate(names)}
    size = len(names)
    conductance = numpy.zeros((size, size))
    capacitance = numpy.zeros((size, size))
    for matrix, elements, admittance in ((conductance, net.resistors, lambda ohms: 1.0 / ohms),
                                         (capacitance, net.capacitors, lambda farads: farads)):
        for first, second, value in elements:
            value = admittance(value)
            ends = [index[node] for node in (first, second) if node not in GROUND]
            for here in ends:
                matrix[here, here] += value
            if len(ends) == 2:
                matrix[ends[0], ends[1]] -= value
                matrix[ends[1], ends[0]] -= value

    # node voltages as a series in s: v0 is all ones, each order is solved from the one below
    inner = slice(1, size)
    factors = scipy.linalg.lu_factor(conductance[inner, inner])
    voltages = [numpy.concatenate(([1.0], scipy.linalg.lu_solve(factors, -conductance[inner, 0])))]
    for _ in range(3):
        below = numpy.concatenate(([0.0], scipy.linalg.lu_solve(factors, -capacitance[inner] @ voltages[-1])))
        voltages.append(below)

    # the driving-point current at each order; the drive's own voltage is 1 at order 0 only
    y = tuple(float(conductance[0] @ voltages[k] + capacitance[0] @ voltages[k - 1]) for k in (1, 2, 3))
    sinks = {sink: (float(voltages[1][index[sink]]), float(voltages[2][index[sink]])) for sink in net.sinks}
    return Moments(y, sinks)


def band(net):
    low, high = BAND
    count = int(round(numpy.log10(high / low) * POINTS_PER_DECADE)) + 1
    return numpy.geomspace(low, high, count) / (2 * numpy.pi * net.time_constant)


def _series_fit(scaled, values, signs, what):
    columns = numpy.stack([sign * scaled ** (2 * power) for power, sign in enumerate(signs)], axis=1)
    solution, _, rank, _ = numpy.linalg.lstsq(columns, values, rcond=None)
    if rank < len(signs):
        raise ReduceError(f"{what}: the fit band does not fix {len(signs)} terms")
    return solution


def _scaled_band(frequency, response, time_constant, what):
    """Angular frequency and its product with the time constant, once the sweep is checked."""
    frequency = numpy.asarray(frequency, float)
    response = numpy.asarray(response, complex)
    if frequency.shape != response.shape or len(frequency) < 8:
        raise ReduceError(f"{what}: {len(frequency)} frequencies and {len(response)} values, at least 8 of each")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(response))):
        raise ReduceError(f"{what}: a NaN or infinite value")
    omega = 2 * numpy.pi * frequency
    scaled = omega * time_constant
    return omega, scaled


def fit_admittance(frequency, admittance, time_constant, what="admittance"):
    """y1, y2 and y3 from Re Y = -y2 w^2 + y4 w^4 - ... and Im Y = y1 w - y3 w^3 + y5 w^5 - ..."""
    omega, scaled = _scaled_band(frequency, admittance, time_constant, what)
    imaginary = _series_fit(scaled, admittance.imag / omega, (1, -1, 1, -1), what)
    real = _series_fit(scaled, admittance.real / omega ** 2, (-1, 1, -1), what)
    return float(imaginary[0]), float(real[0]), float(imaginary[1] * time_constant ** 2)


def fit_transfer(frequency, transfer, time_constant, what="transfer"):
    """m1 and m2 from Re H = 1 - m2 w^2 + m4 w^4 - ... and Im H = m1 w - m3 w^3 + ..."""
    omega, scaled = _scaled_band(frequency, transfer, time_constant, what)
    imaginary = _series_fit(scaled, transfer.imag / omega, (1, -1, 1, -1), what)
    real = _series_fit(scaled, (transfer.real - 1) / omega ** 2, (-1, 1, -1), what)
    return float(imaginary[0]), float(real[0])


@dataclass
class PiModel:
    c_near: float
    r_pi: float
    c_far: float


def pi_elements(y1, y2, y3):
    if y2 == 0 or y3 == 0:
        raise ReduceError(f"pi model is not realisable: y2 = {y2:.6g} and y3 = {y3:.6g}, so no resistance "
                          f"separates the capacitance from the driving point")
    c_far = y2 ** 2 / y3
    return PiModel(y1 - c_far, -y3 ** 2 / y2 ** 3, c_far)


def pi_model(y1, y2, y3):
    """The O'Brien and Savarino pi model; one that is not realisable is an error."""
    model = pi_elements(y1, y2, y3)

    # a net of one pole (a single section) has C_far = y1; the fit leaves it there within its own agreement
    if y1 < model.c_far <= y1 * (1 + MOMENT_TOLERANCE):
        model = PiModel(0.0, model.r_pi, y1)
    if not (0 < model.c_far <= y1) or not model.r_pi > 0:
        raise ReduceError(f"pi model is not realisable: C_far = {model.c_far:.6g} F, y1 = {y1:.6g} F, "
                          f"R_pi = {model.r_pi:.6g} ohm (y2 = {y2:.6g}, y3 = {y3:.6g})")
    return model


def effective_resistance(y1, y2):
    return -y2 / y1 ** 2


# the sink's realisation scale; any value gives the same transfer
SINK_RESISTOR_OHM = 1000.0


@dataclass
class SinkModel:
    """Matches m1 and m2 of a sink's transfer: two poles where m1^2 > m2, else a pole and a zero."""

    kind: str
    a1: float
    a2: float
    tau: float = 0.0
    alpha: float = 0.0

    @property
    def resistor(self):
        return SINK_RESISTOR_OHM

    @property
    def capacitor(self):
        return (self.a1 if self.kind == "two-pole" else self.tau) / SINK_RESISTOR_OHM

    @property
    def inductor(self):
        return self.a2 / self.capacitor


def sink_model(m1, m2, where="sink"):
    a1 = -m1
    if not a1 > 0:
        raise ReduceError(f"{where}: Elmore delay {a1:.6g} s is not above zero")
    a2 = m1 ** 2 - m2

    # a sink near a strong drive spreads wider than its delay (variance 2 m2 - m1^2 above m1^2),
    # which two real or complex poles cannot follow; a pole and a zero can
    if a2 > 0:
        return SinkModel("two-pole", a1, a2)
    tau = m2 / a1
    return SinkModel("pole-zero", a1, a2, tau, 1 - a1 / tau)
