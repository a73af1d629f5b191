"""Pin capacitance from AC runs, averaged over the pin's swing (the charge over the swing)."""

from dataclasses import dataclass
from pathlib import Path

import numpy

from knownpad import measure, ngspice, raw
from knownpad.bench import node

FREQUENCY_HZ = 1e3
MAX_STEP_V = 0.1


class PinCapError(Exception):
    pass


@dataclass
class Probe:
    name: str
    bias: list
    raw_prefix: str
    rest: str


def bias_points(low, high, max_step=MAX_STEP_V):
    count = int(numpy.ceil((high - low) / max_step - 1e-9)) + 1
    return list(numpy.linspace(low, high, max(count, 2)))


def swing_average(bias, values):
    """Trapezoid average over the bias points, which is the charge over the swing."""
    bias, values = numpy.asarray(bias, float), numpy.asarray(values, float)
    if len(bias) < 2 or bias[-1] <= bias[0] or numpy.any(numpy.diff(bias) <= 0):
        raise PinCapError("the bias points must rise over a swing of two points or more")
    return float(numpy.trapezoid(values, bias) / (bias[-1] - bias[0]))


def jobs(bench, pins, workers, folder, rest):
    """Spread the pins over the workers; every pin not under test stays at its rest level."""
    folder = Path(folder)
    shares = [pins[index::workers] for index in range(workers)]
    planned = []
    for index, share in enumerate(shares):
        if not share:
            continue
        probes = []
        for pin in share:
            low, high = bench.rail(pin, 0), bench.rail(pin, 1)
            if pin not in rest:
                raise PinCapError(f"pin {pin} has no rest level")
            probes.append(Probe(pin, [f"{volts:.6g}" for volts in bias_points(low, high)], f"ac_{node(pin)}",
                                f"{rest[pin]:.6g}"))
        tested = {probe.name for probe in probes}
        levels = {pin: volts for pin, volts in rest.items() if pin not in tested}
        deck = bench.render("pin_ac.spice.j2", probes=probes, frequency_low=f"{FREQUENCY_HZ:g}",
                            frequency_high=f"{10 * FREQUENCY_HZ:g}", mode=levels)
        expect = [f"{probe.raw_prefix}_{number}.raw" for probe in probes for number in range(len(probe.bias))]
        name = f"pincap_{bench.netlist_class}_{index}"
        planned.append((probes, ngspice.Job(name, folder / name, deck, expect)))
    return planned


def measure_probe(job_folder, probe):
    values = []
    for number, bias in enumerate(probe.bias):
        path = Path(job_folder) / f"{probe.raw_prefix}_{number}.raw"
        current = f"i(vp{node(probe.name).lower()})"
        waves = raw.read(path, [current])
        frequency = waves["frequency"]
        if len(frequency) != 2:
            raise PinCapError(f"{path}: expected two frequencies, found {len(frequency)}")

        # the source's branch current flows into its positive node, so the pin draws -i
        farads = measure.capacitance(frequency, -waves[current])
        measure.check_frequency(farads[0], farads[1])
        values.append(farads[0] * 1e12)
    return swing_average([float(bias) for bias in probe.bias], values), values


def simulate(bench, pins, workers, folder, rest):
    planned = jobs(bench, pins, workers, folder, rest)
    ngspice.run_all([job for _, job in planned], workers)
    result = {}
    for probes, job in planned:
        for probe in probes:
            average, values = measure_probe(job.folder, probe)
            result[probe.name] = {"capacitance_pf": average, "bias_v": [float(b) for b in probe.bias],
                                  "values_pf": values}
    return result
