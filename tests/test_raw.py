import math
from pathlib import Path

import numpy
import pytest

from knownpad.measure import capacitance, check_frequency
from knownpad.ngspice import Job, run
from knownpad.raw import RawError, read

CASES = Path(__file__).parent / "cases"

# values of the rc deck
STEP = 1.0005e-9
TAU = 1e3 * 1e-12
CAP = 1e-12


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw") / "rc"
    deck = (CASES / "rc.spice").read_text()
    paths = run(Job(name="rc", folder=folder, deck=deck, expect=["rc.raw", "rc_ascii.raw", "ac.raw"]))
    return dict(zip(["binary", "ascii", "ac"], paths))


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_vectors_read_together_equal_each_read_alone(rc, kind):
    together = read(rc[kind], ["v(b)", "v(a)"])
    for vector in ("v(a)", "v(b)"):
        alone = read(rc[kind], [vector])
        assert numpy.array_equal(together[vector], alone[vector])
        assert numpy.array_equal(together["time"], alone["time"])
    assert not numpy.array_equal(together["v(a)"], together["v(b)"])


def step_error(waves):
    time = waves["time"]
    settled = STEP + numpy.array([0.5, 1, 2, 3, 5]) * TAU
    simulated = numpy.interp(settled, time, waves["v(b)"])
    closed = 1 - numpy.exp(-(settled - STEP) / TAU)
    return numpy.max(numpy.abs(simulated - closed) / closed)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_step_matches_closed_form(rc, kind):
    waves = read(rc[kind], ["v(a)", "v(b)"])

    assert set(waves) == {"time", "v(a)", "v(b)"}
    assert waves["time"][-1] == pytest.approx(10e-9)
    assert waves["v(a)"][-1] == pytest.approx(1.0)
    assert step_error(waves) < 0.01


def test_names_compare_without_case(rc):
    waves = read(rc["binary"], ["V(B)"])
    assert set(waves) == {"time", "V(B)"}


def test_ac_vectors_stay_complex(rc):
    waves = read(rc["ac"], ["v(c)", "i(v2)"])

    frequency = waves["frequency"]
    assert not numpy.iscomplexobj(frequency)
    assert frequency[0] == pytest.approx(1e6)
    assert numpy.iscomplexobj(waves["i(v2)"])

    # the source current flows out of the capacitor, so the admittance is its negative
    farads = capacitance(frequency, -waves["i(v2)"] / waves["v(c)"])
    assert farads == pytest.approx(CAP, rel=1e-6)
    low = numpy.argmin(numpy.abs(frequency - 1e7))
    high = numpy.argmin(numpy.abs(frequency - 1e8))
    check_frequency(farads[low], farads[high])


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawError, match="absent.raw"):
        read(path, ["v(a)"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty.raw"):
        read(path, ["v(a)"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(RawError, match="garbled.raw"):
        read(path, ["v(a)"])


def test_truncated_file_fails(rc, tmp_path):
    for kind in ("binary", "ascii"):
        path = tmp_path / f"cut_{kind}.raw"
        path.write_bytes(rc[kind].read_bytes()[:2000])
        with pytest.raises(RawError, match=path.name):
            read(path, ["v(b)"])


def test_missing_vector_fails(rc):
    with pytest.raises(RawError, match="v\\(pad\\)"):
        read(rc["binary"], ["v(b)", "v(pad)"])


def test_nan_value_fails(tmp_path):
    path = tmp_path / "nan.raw"
    path.write_text(
        "Title: nan\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
        "Values:\n 0\t0.0\n\tnan\n\n 1\t1e-9\n\t1.0\n\n"
    )
    with pytest.raises(RawError, match="NaN"):
        read(path, ["v(a)"])
