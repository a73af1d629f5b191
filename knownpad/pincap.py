"""Pin capacitance from AC runs, averaged over the pin's swing (the charge over the swing)."""

from dataclasses import dataclass
from pathlib import Path

import numpy

from knownpad import measure, ngspice, raw
from knownpad.bench import node

# the capacitance is read at the lowest decade that agrees with the next one; slow inner nodes
# (latches near their trip point, subthreshold paths) make the lowest decades disagree at some biases
FREQUENCIES_HZ = (1e3, 1e4, 1e5, 1e6, 1e7)
MAX_STEP_V = 0.1

# a pin with no rest level (an analog or pad pin) is driven through a resistor that is closed only while the
# pin is tested; open, it passes 1e-15 S, a millionth of what 0.16 pF takes at the lowest frequency
OPEN_OHM = 1e15
CLOSED_OHM = 1e-3


class PinCapError(Exception):
    pass


@dataclass
class Probe:
    name: str
    bias: list
    raw_prefix: str
    rest: str
    open_between: bool = False


def bias_points(low, high, max_step=MAX_STEP_V):
    count = int(numpy.ceil((high - low) / max_step - 1e-9)) + 1
    return list(numpy.linspace(low, high, max(count, 2)))


def swing_average(bias, values):
    """Trapezoid average over the bias points, which is the charge over the swing."""
    bias, values = numpy.asarray(bias, float), numpy.asarray(values, float)
    if len(bias) < 2 or bias[-1] <= bias[0] or numpy.any(numpy.diff(bias) <= 0):
        raise PinCapError("the bias points must rise over a swing of two points or more")
    return float(numpy.trapezoid(values, bias) / (bias[-1] - bias[0]))


def jobs(bench, pins, workers, folder, rest, max_step=MAX_STEP_V):
    """Spread the pins over the workers; every pin not under test stays at its rest level."""
    folder = Path(folder)
    planned = []
    for index, share in ngspice.shares(pins, workers):
        probes = []
        for pin in share:
            low, high = bench.rail(pin, 0), bench.rail(pin, 1)
            if pin not in rest:
                raise PinCapError(f"pin {pin} has no rest level")
            bias = [f"{volts:.6g}" for volts in bias_points(low, high, max_step)]
            probes.append(Probe(pin, bias, f"ac_{node(pin)}", f"{rest[pin]:.6g}"))
        planned.append((probes, job(bench, probes, rest, folder / f"pincap_{bench.netlist_class}_{index}")))
    return planned


def open_job(bench, pins, folder, rest, max_step=MAX_STEP_V):
    """One AC session of pins that have no rest level, each tested in turn and left open while the others are.

    rest holds the level of every other pin that is driven; a pin not in it and not tested is open.
    """
    if not pins:
        raise PinCapError("an open session needs one pin or more")
    probes = []
    for pin in pins:
        if pin in rest:
            raise PinCapError(f"pin {pin} has a rest level of {rest[pin]:g} V, so it cannot be left open")
        low, high = bench.rail(pin, 0), bench.rail(pin, 1)
        bias = [f"{volts:.6g}" for volts in bias_points(low, high, max_step)]
        probes.append(Probe(pin, bias, f"ac_{node(pin)}", f"{low:.6g}", open_between=True))
    return probes, job(bench, probes, rest, folder)


def job(bench, probes, rest, folder):
    """One AC session of the probes, with every pin not under test at its rest level."""
    tested = {probe.name for probe in probes}
    levels = {pin: volts for pin, volts in rest.items() if pin not in tested}
    deck = bench.render("cv_ac.spice.j2", probes=probes, frequency_low=f"{FREQUENCIES_HZ[0]:g}",
                        frequency_high=f"{FREQUENCIES_HZ[-1]:g}", mode=levels, open_ohm=f"{OPEN_OHM:g}",
                        closed_ohm=f"{CLOSED_OHM:g}")
    expect = [f"{probe.raw_prefix}_{number}.raw" for probe in probes for number in range(len(probe.bias))]
    return ngspice.Job(Path(folder).name, Path(folder), deck, expect)


def capacitive_decade(frequency, farads, where):
    """Index of the lowest frequency whose capacitance the next decade confirms within 1 %."""
    for index in range(len(frequency) - 1):
        try:
            measure.check_frequency(farads[index], farads[index + 1])
        except measure.MeasureError:
            continue
        return index
    spread = ", ".join(f"{f:g} Hz: {c * 1e15:.3f} fF" for f, c in zip(frequency, farads))
    raise PinCapError(f"{where}: no two neighbouring decades agree within 1 % ({spread})")


def point_capacitance(path, current, sign, where):
    """Capacitance of one bias point's raw file at its capacitive decade, and that decade's frequency."""
    waves = raw.read(path, [current])
    frequency = waves["frequency"]
    if len(frequency) != len(FREQUENCIES_HZ) or not numpy.allclose(frequency, FREQUENCIES_HZ):
        raise PinCapError(f"{path}: frequencies {list(frequency)}, expected {list(FREQUENCIES_HZ)}")
    farads = measure.capacitance(frequency, sign * waves[current])
    index = capacitive_decade(frequency, farads, f"{where} ({path})")
    return float(farads[index]), float(frequency[index])


def measure_probe(job_folder, probe):
    values, used = [], []
    for number, bias in enumerate(probe.bias):
        path = Path(job_folder) / f"{probe.raw_prefix}_{number}.raw"

        # the source's branch current flows into its positive node, so the pin draws -i
        farads, frequency = point_capacitance(path, f"i(vp{node(probe.name).lower()})", -1.0,
                                              f"{probe.name} at {bias} V")
        values.append(farads * 1e12)
        used.append(frequency)
    return swing_average([float(bias) for bias in probe.bias], values), values, used


def simulate(bench, pins, workers, folder, rest, max_step=MAX_STEP_V):
    planned = jobs(bench, pins, workers, folder, rest, max_step)
    ngspice.run_all([job for _, job in planned], workers)
    return measured(planned)


def measured(planned):
    """Each probe's average over its swing and its points, from the raw files of the planned jobs."""
    names = [probe.name for probes, _ in planned for probe in probes]
    for name in names:
        if names.count(name) > 1:
            raise PinCapError(f"pin {name} is tested more than once")
    result = {}
    for probes, job in planned:
        for probe in probes:
            average, values, used = measure_probe(job.folder, probe)
            result[probe.name] = {"capacitance_pf": average, "bias_v": [float(b) for b in probe.bias],
                                  "values_pf": values, "frequency_hz": used}
    return result
