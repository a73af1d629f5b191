"""Vectors from ngspice raw files."""

from pathlib import Path

import numpy
from spicelib import RawRead

# a DC sweep of a source writes its scale as v(v-sweep)
SCALES = ("time", "frequency", "v(v-sweep)")


class RawError(Exception):
    pass


def _fail(path, reason):
    return RawError(f"raw file {path}: {reason}")


def read(path, vectors):
    path = Path(path)
    if not path.is_file():
        raise _fail(path, "missing")
    if path.stat().st_size == 0:
        raise _fail(path, "empty")

    # spicelib raises many kinds of errors on a garbled file, and reads the data lazily
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        if len(raw.plots) != 1:
            raise _fail(path, f"holds {len(raw.plots)} plots, not one")
        plot = raw.plots[0]
        names = plot.get_trace_names()
        scale = names[0].lower()
        if scale not in SCALES:
            raise _fail(path, f"scale vector is {names[0]}, not time, frequency or v(v-sweep)")

        lookup = {name.lower(): name for name in names}
        for vector in vectors:
            if vector.lower() not in lookup:
                raise _fail(path, f"no vector {vector}; it holds {', '.join(names[1:])}")

        # all wanted vectors in one pass: spicelib reads the whole data block of a binary file for each
        # vector it is asked for alone
        plot.read_trace_data([names[0]] + [lookup[vector.lower()] for vector in vectors])
        waves = {scale: numpy.asarray(plot.get_wave(names[0]))}
        for vector in vectors:
            waves[vector] = numpy.asarray(plot.get_wave(lookup[vector.lower()]))
    except RawError:
        raise
    except Exception as error:
        raise _fail(path, f"cannot be read: {error}") from error

    # ngspice writes the frequency scale as complex with a zero imaginary part
    if numpy.iscomplexobj(waves[scale]):
        if numpy.any(waves[scale].imag != 0):
            raise _fail(path, f"{scale} has an imaginary part")
        waves[scale] = waves[scale].real

    points = len(waves[scale])
    if points == 0:
        raise _fail(path, "no points")
    for name, wave in waves.items():
        if wave.shape != (points,):
            raise _fail(path, f"{name} has shape {wave.shape}, not ({points},)")
        if not numpy.all(numpy.isfinite(wave)):
            raise _fail(path, f"{name} holds a NaN or infinite value")
    return waves
