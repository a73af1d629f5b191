from pathlib import Path

import numpy
import pytest

from knownpad import moments, reduction
from knownpad.moments import MOMENT_TOLERANCE, Moments, PiModel, ReduceError
from knownpad.raw import RawError
from knownpad.reduction import PI_TOLERANCE, SinkDelay

CASES = Path(__file__).parent / "cases"
R, C = 500.0, 0.5e-12


def exactly(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture(scope="module")
def two():
    return moments.read_net(CASES / "two_sections.spice", "two")


# two sections against hand values

def test_two_sections_moments(two):
    elmore = {"s1": R * (C + C), "s2": R * C + 2 * R * C}
    second = {"s1": R * (C * elmore["s1"] + C * elmore["s2"]), "s2": R * C * elmore["s1"] + 2 * R * C * elmore["s2"]}
    y = (C + C, -(C * elmore["s1"] + C * elmore["s2"]), C * second["s1"] + C * second["s2"])
    assert y == exactly((1e-12, -6.25e-22, 4.0625e-31))
    assert elmore == exactly({"s1": 0.5e-9, "s2": 0.75e-9})

    found = moments.exact(two)
    assert found.y == exactly(y)
    assert found.elmore == exactly(elmore)
    for sink in elmore:
        assert found.sinks[sink] == exactly((-elmore[sink], second[sink]))


def test_two_sections_pi_model(two):
    y1, y2, y3 = 2 * C, -5 * R * C ** 2, 13 * R ** 2 * C ** 3
    c_far, r_pi = y2 ** 2 / y3, -y3 ** 2 / y2 ** 3
    assert (-y2 / y1 ** 2, y1 - c_far, r_pi, c_far) == exactly((625.0, 0.0384615e-12, 676.0, 0.961538e-12), 2e-6)

    found = moments.exact(two)
    assert moments.effective_resistance(*found.y[:2]) == exactly(-y2 / y1 ** 2)
    model = moments.pi_model(*found.y)
    assert (model.c_near, model.r_pi, model.c_far) == exactly((y1 - c_far, r_pi, c_far))


# fits over the band

SERIES = (1e-12, -6.25e-22, 4.0625e-31, -2.7e-40, 1.8e-49, -1.2e-58, 8e-68)


def series(frequency, terms, constant=0.0):
    s = 2j * numpy.pi * numpy.asarray(frequency)
    return constant + sum(term * s ** (k + 1) for k, term in enumerate(terms))


def test_fit_admittance_recovers_moments(two):
    frequency = moments.band(two)
    found = moments.fit_admittance(frequency, series(frequency, SERIES), two.time_constant)
    assert found == exactly(SERIES[:3], 1e-8)


def test_fit_transfer_recovers_moments(two):
    frequency = moments.band(two)
    terms = (-0.75e-9, 5e-19, -3.4e-28, 2.3e-37, -1.5e-46, 1e-55, -7e-65)
    found = moments.fit_transfer(frequency, series(frequency, terms, 1.0), two.time_constant)
    assert found == exactly(terms[:2], 1e-8)


@pytest.mark.parametrize("fit", [moments.fit_admittance, moments.fit_transfer])
def test_short_or_nan_sweep_fails(two, fit):
    frequency = moments.band(two)
    values = series(frequency, SERIES, 1.0)
    with pytest.raises(ReduceError, match="at least 8"):
        fit(frequency[:7], values[:7], two.time_constant)
    values[3] = numpy.nan
    with pytest.raises(ReduceError, match="NaN"):
        fit(frequency, values, two.time_constant)


# pi model

def test_far_capacitance_just_inside_total():
    y1, y2 = 1e-12, -6.25e-22
    model = moments.pi_model(y1, y2, y2 ** 2 / (y1 * (1 + 0.5 * MOMENT_TOLERANCE)))
    assert (model.c_near, model.c_far) == (0.0, y1)
    with pytest.raises(ReduceError, match="not realisable"):
        moments.pi_model(y1, y2, y2 ** 2 / (y1 * (1 + 2 * MOMENT_TOLERANCE)))


def test_negative_far_capacitance_fails_with_values():
    with pytest.raises(ReduceError) as failure:
        moments.pi_model(1e-12, -6.25e-22, -4.0625e-31)
    assert "C_far = -9.61538e-13 F" in str(failure.value)
    assert "y3 = -4.0625e-31" in str(failure.value)


def test_negative_pi_resistance_fails():
    with pytest.raises(ReduceError, match="R_pi = -"):
        moments.pi_model(1e-12, 6.25e-22, 4.0625e-31)


def test_capacitance_at_drive_only_fails(tmp_path):
    deck = tmp_path / "near.spice"
    deck.write_text("* all capacitance at the driving point\n.subckt near a s1\nR1 a s1 500\nC1 a 0 1p\n.ends\n")
    with pytest.raises(ReduceError, match="not realisable"):
        moments.pi_model(*moments.exact(moments.read_net(deck, "near")).y)


# sink models

M1 = -0.75e-9


@pytest.mark.parametrize("share, kind", [(1 - 1e-6, "two-pole"), (1 + 1e-6, "pole-zero"),
                                         (0.5, "two-pole"), (2.0, "pole-zero")])
def test_sink_model_matches_two_moments(share, kind):
    m2 = share * M1 ** 2
    model = moments.sink_model(M1, m2)
    assert model.kind == kind
    if kind == "two-pole":
        realised = (-model.a1, model.a1 ** 2 - model.a2)
    else:
        realised = ((model.alpha - 1) * model.tau, (1 - model.alpha) * model.tau ** 2)
    assert realised == exactly((M1, m2))
    assert model.a1 == exactly(-M1)


@pytest.mark.parametrize("m1", [0.0, 0.75e-9])
def test_sink_model_without_delay_fails(m1):
    with pytest.raises(ReduceError, match="not above zero"):
        moments.sink_model(m1, 5e-19)


# read_net

BODY = "R1 a s1 500\nC1 s1 0 0.5p\n"


@pytest.mark.parametrize("text, reason", [
    (".subckt net a s1\nR1 a s1 500\nR2 s1 0 500\n.ends\n", "resistive path to ground"),
    (".subckt net a s1\n" + BODY + "C2 s1 x 1p\n.ends\n", "nodes x are not reached"),
    (".subckt net a s1 s2\n" + BODY + ".ends\n", "sinks s2 are not nodes"),
    (".subckt net a s1 s1\n" + BODY + ".ends\n", "named twice"),
    (".subckt net a S1 s1\n" + BODY + ".ends\n", "named twice"),
    (".subckt net a s1\nR1 a s1 five\nC1 s1 0 0.5p\n.ends\n", "not a SPICE number"),
    (".subckt net a s1\n" + BODY + "L1 s1 0 1n\n.ends\n", "not a resistor or capacitor"),
], ids=["ground", "floating", "sink", "twice", "twice-case", "number", "inductor"])
def test_bad_net_fails(tmp_path, text, reason):
    deck = tmp_path / "net.spice"
    deck.write_text("* bad net\n" + text)
    with pytest.raises(ReduceError, match=reason):
        moments.read_net(deck, "net")


def test_missing_subcircuit_names_those_held():
    with pytest.raises(ReduceError, match="holds no subcircuit three; it holds two$"):
        moments.read_net(CASES / "two_sections.spice", "three")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ReduceError, match="missing"):
        moments.read_net(tmp_path / "net.spice", "net")


# moment comparison

def pair(first, second):
    exact = Moments((1e-12, -6.25e-22, 4.0625e-31), {"s1": (-0.5e-9, 3.125e-19), "s2": (-0.75e-9, 5e-19)})
    sinks = {"s1": (-0.5e-9 * (1 + first), 3.125e-19), "s2": (-0.75e-9 * (1 + second), 5e-19)}
    return Moments(exact.y, sinks), exact


@pytest.mark.parametrize("sign", [1, -1])
def test_moment_tolerance(sign):
    assert reduction.compare_moments(*pair(0.9 * sign * MOMENT_TOLERANCE, 0.0))[0] == "m1 of s1"
    with pytest.raises(ReduceError, match="m1 of s2 of the AC fit"):
        reduction.compare_moments(*pair(0.0, 1.1 * sign * MOMENT_TOLERANCE))


@pytest.mark.parametrize("first, second, worst", [(2e-5, 5e-5, "m1 of s2"), (5e-5, 2e-5, "m1 of s1")])
def test_worst_moment_of_two_sinks(first, second, worst):
    assert reduction.worst_moment(*pair(first, second))[0] == worst


# pi comparison

REFERENCE = PiModel(0.0384615e-12, 676.0, 0.961538e-12)


def moved(c_near=0.0, r_pi=0.0, c_far=0.0):
    return PiModel(REFERENCE.c_near * (1 + c_near), REFERENCE.r_pi * (1 + r_pi), REFERENCE.c_far * (1 + c_far))


def test_pi_tolerance():
    assert reduction.compare_pi(moved(r_pi=0.9 * PI_TOLERANCE), REFERENCE, "the reference")[0] == "r_pi"
    with pytest.raises(ReduceError, match="r_pi is .* the reference gives"):
        reduction.compare_pi(moved(r_pi=-1.1 * PI_TOLERANCE), REFERENCE, "the reference")


@pytest.mark.parametrize("model, worst", [(moved(c_near=0.002, c_far=0.005), "c_far"),
                                          (moved(c_near=0.005, c_far=0.002), "c_near")])
def test_worst_element(model, worst):
    assert reduction.worst_element(model, REFERENCE)[0] == worst


# sink delays

@pytest.mark.parametrize("full, allowed", [(30e-12, 2e-12), (100e-12, 5e-12)])
def test_delay_allowance(full, allowed):
    assert SinkDelay("s1", full, full).allowed == exactly(allowed)
    assert SinkDelay("s1", full, full + 1.01 * allowed).share > 1
    assert SinkDelay("s1", full, full - 1.01 * allowed).share > 1
    assert SinkDelay("s1", full, full + 0.99 * allowed).share < 1


# a: 1.5 ps of 30 ps is 0.75; b: 3 ps of 100 ps is 0.6; d: 6 ps of 100 ps is 1.2
A, B, D = SinkDelay("a", 30e-12, 31.5e-12), SinkDelay("b", 100e-12, 103e-12), SinkDelay("d", 100e-12, 106e-12)


@pytest.mark.parametrize("delays, worst", [([A, B], "a"), ([B, A], "a"), ([A, D], "d"), ([D, A], "d")])
def test_worst_sink_by_share(delays, worst):
    assert reduction.worst_sink(delays).sink == worst


def test_no_sink_delays_fail():
    with pytest.raises(ReduceError, match="no sink delays"):
        reduction.worst_sink([])


# raw files

def test_garbled_raw_fails(two, tmp_path):
    path = tmp_path / reduction.AC_RAW
    path.write_bytes(b"Title: junk\n\x00\xff\x13binary junk" * 40)
    with pytest.raises((RawError, ReduceError)):
        reduction.fitted(two, path)


def test_missing_raw_fails(two, tmp_path):
    with pytest.raises(RawError, match="missing"):
        reduction.fitted(two, tmp_path / reduction.AC_RAW)
