"""Threshold crossings, delays, transitions and pin capacitance from waveforms."""

import numpy

EDGES = ("rise", "fall")


class MeasureError(Exception):
    pass


def _waveform(time, wave):
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise MeasureError(f"time {time.shape} and wave {wave.shape} do not match")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(wave))):
        raise MeasureError("waveform holds a NaN or infinite value")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time is not in increasing order")
    return time, wave


def crossing(time, wave, level, edge, after=0.0):
    if edge not in EDGES:
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time, wave = _waveform(time, wave)
    offset = wave - level
    if edge == "fall":
        offset = -offset

    # samples sitting exactly on the level are skipped, so a touch is not a crossing
    side = numpy.sign(offset)
    placed = numpy.flatnonzero(side)
    before = placed[:-1][(side[placed[:-1]] < 0) & (side[placed[1:]] > 0)]

    start = offset[before]
    step = offset[before + 1] - start
    times = time[before] + (time[before + 1] - time[before]) * (-start / step)
    times = times[times >= after]
    if len(times) == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} V after {after:g} s")
    return float(times[0])


def delay(time, vin, vout, in_level, out_level, in_edge, out_edge, after=0.0):
    start = crossing(time, vin, in_level, in_edge, after)
    end = crossing(time, vout, out_level, out_edge, start)
    return end - start


def transition(time, wave, low, high, edge, after=0.0):
    if not low < high:
        raise MeasureError(f"low level {low:g} V is not below high level {high:g} V")
    if edge == "rise":
        start = crossing(time, wave, low, "rise", after)
        end = crossing(time, wave, high, "rise", start)
    elif edge == "fall":
        start = crossing(time, wave, high, "fall", after)
        end = crossing(time, wave, low, "fall", start)
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    return end - start


def capacitance(frequency, admittance):
    frequency = numpy.asarray(frequency, dtype=float)
    admittance = numpy.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape:
        raise MeasureError(f"frequency {frequency.shape} and admittance {admittance.shape} do not match")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(admittance))):
        raise MeasureError("frequency or admittance holds a NaN or infinite value")
    if numpy.any(frequency <= 0):
        raise MeasureError("frequency must be above zero")
    return admittance.imag / (2 * numpy.pi * frequency)


def check_frequency(c_low, c_high, tolerance=0.01):
    c_low = numpy.asarray(c_low, dtype=float)
    c_high = numpy.asarray(c_high, dtype=float)
    if not (numpy.all(numpy.isfinite(c_low)) and numpy.all(numpy.isfinite(c_high))):
        raise MeasureError("capacitance holds a NaN or infinite value")
    if numpy.any(c_low <= 0) or numpy.any(c_high <= 0):
        raise MeasureError("capacitance is not positive, so the pin is not capacitive")

    # relative to the value at the lower frequency
    spread = numpy.abs(c_high - c_low) / c_low
    worst = float(numpy.max(spread))
    if worst > tolerance:
        raise MeasureError(
            f"capacitance changes by {100 * worst:.3g} % over a decade, "
            f"above {100 * tolerance:.3g} %, so the pin is not purely capacitive"
        )
    return worst
