import math

import numpy as np
import pytest

from knownpad.corners import Corner, header_file
from knownpad.kit import kit_table
from knownpad.tables import Curve, Table, TableError, interpolate, interpolate_curve

WHEN = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"


def hand_table(**precision):
    return Table(np.array([0.1, 0.5]), np.array([1.0, 3.0]), np.array([[1.0, 2.0], [4.0, 7.0]]), **precision)


def bilinear(table, slew, load):
    """The value between the four neighbouring grid values, weighted by hand."""
    i = int(np.searchsorted(table.index_1, slew)) - 1
    j = int(np.searchsorted(table.index_2, load)) - 1
    s0, s1 = table.index_1[i], table.index_1[i + 1]
    c0, c1 = table.index_2[j], table.index_2[j + 1]
    v00, v01 = table.values[i, j], table.values[i, j + 1]
    v10, v11 = table.values[i + 1, j], table.values[i + 1, j + 1]
    assert len({v00, v01, v10, v11}) == 4
    return (v00 * (s1 - slew) * (c1 - load) + v01 * (s1 - slew) * (load - c0)
            + v10 * (slew - s0) * (c1 - load) + v11 * (slew - s0) * (load - c0)) / ((s1 - s0) * (c1 - c0))


@pytest.fixture(scope="module")
def tt_rise():
    return kit_table(header_file(Corner("tt", 25.0)), "PAD", "OUT", WHEN, "cell_rise")


@pytest.fixture(scope="module")
def ff_fall():
    # the four corner values must differ, so a wrong neighbour shows in the lookup
    table = kit_table(header_file(Corner("ff", -40.0)), "PAD", "OUT", WHEN, "cell_fall")
    corners = table.values[[0, 0, -1, -1], [0, -1, 0, -1]]
    assert len(set(corners.tolist())) == 4
    return table


# grid

def test_table_rejects_bad_grid():
    with pytest.raises(TableError, match="increasing"):
        Table(np.array([0.5, 0.1]), np.array([1.0, 3.0]), np.ones((2, 2)))
    with pytest.raises(TableError, match="shape"):
        Table(np.array([0.1, 0.5]), np.array([1.0, 3.0]), np.ones((2, 3)))
    with pytest.raises(TableError, match="two points"):
        Table(np.array([0.1]), np.array([1.0, 3.0]), np.ones((1, 2)))
    with pytest.raises(TableError, match="finite"):
        Table(np.array([0.1, 0.5]), np.array([1.0, 3.0]), np.array([[1.0, math.inf], [1.0, 1.0]]))


@pytest.mark.parametrize("precision, word", [
    ({"precision_1": (1e-6,)}, "two numbers"),
    ({"precision_2": "wide"}, "two numbers"),
    ({"precision_1": (-1e-6, 0.0)}, "not negative"),
    ({"precision_2": (0.0, math.nan)}, "finite"),
])
def test_table_rejects_bad_precision(precision, word):
    with pytest.raises(TableError, match=word):
        hand_table(**precision)


def test_table_error_is_a_value_error():
    assert issubclass(TableError, ValueError)
    assert hand_table().precision_1 == hand_table(precision_1=None).precision_1 == (0.0, 0.0)


# interpolation

def test_interpolate_hand_table():
    table = hand_table()

    # t = 0.25 along slew and u = 0.25 along load
    assert interpolate(table, 0.2, 1.5) == pytest.approx(
        0.75 * 0.75 * 1.0 + 0.75 * 0.25 * 2.0 + 0.25 * 0.75 * 4.0 + 0.25 * 0.25 * 7.0)
    assert interpolate(table, 0.2, 1.5) == pytest.approx(2.125)
    assert interpolate(table, 0.4, 2.5) == pytest.approx(5.125)
    assert [interpolate(table, s, c) for s in (0.1, 0.5) for c in (1.0, 3.0)] == [1.0, 2.0, 4.0, 7.0]

    for slew, load in ((0.5 + 1e-9, 2.0), (0.1 - 1e-9, 2.0), (0.3, 3.0 + 1e-9),
                       (0.3, 1.0 - 1e-9), (math.nan, 2.0), ("fast", 2.0), (0.3, None)):
        with pytest.raises(TableError):
            interpolate(table, slew, load)


def test_interpolate_takes_a_rounding_miss_as_the_end():
    table = hand_table()

    # 1e-12 of the largest end is the slack; 2e-12 is past it
    assert interpolate(table, 0.5, 3.0 + 2e-12) == 7.0
    assert interpolate(table, 0.1 - 4e-13, 1.0 - 2e-12) == 1.0
    for slew, load in ((0.5, 3.0 + 4e-12), (0.1 - 1e-12, 1.0)):
        with pytest.raises(TableError, match="outside the table"):
            interpolate(table, slew, load)


# four different precisions, so a lookup that takes the precision of another end is caught
PRECISE = {"precision_1": (1e-4, 2e-4), "precision_2": (3e-4, 4e-4)}


def moved(slew, load, axis, step):
    return (slew + step, load) if axis == "slew" else (slew, load + step)


@pytest.mark.parametrize("slew, load, axis, direction, precision", [
    (0.1, 2.0, "slew", -1, 1e-4), (0.5, 2.0, "slew", 1, 2e-4),
    (0.3, 1.0, "load", -1, 3e-4), (0.3, 3.0, "load", 1, 4e-4),
])
def test_interpolate_within_written_precision(slew, load, axis, direction, precision):
    table = hand_table(**PRECISE)
    inside = moved(slew, load, axis, 0.9 * direction * precision)
    assert interpolate(table, *inside) == interpolate(table, slew, load)

    with pytest.raises(TableError, match=f"{axis} .* is outside the table"):
        interpolate(table, *moved(slew, load, axis, 1.1 * direction * precision))

    # a table built from floats has no written precision
    with pytest.raises(TableError, match="outside the table"):
        interpolate(hand_table(), *inside)


# kit tables

def test_interpolate_on_grid(tt_rise):
    for i, slew in enumerate(tt_rise.index_1):
        for j, load in enumerate(tt_rise.index_2):
            assert interpolate(tt_rise, slew, load) == pytest.approx(tt_rise.values[i, j], rel=1e-12)


def test_interpolate_last_interval(tt_rise):
    s0, s1 = tt_rise.index_1[-2:]
    c0, c1 = tt_rise.index_2[-2:]
    v = tt_rise.values[-2:, -2:]
    slew = s0 + 0.3 * (s1 - s0)
    load = c0 + 0.6 * (c1 - c0)
    expected = (0.7 * 0.4 * v[0, 0] + 0.7 * 0.6 * v[0, 1]
                + 0.3 * 0.4 * v[1, 0] + 0.3 * 0.6 * v[1, 1])
    assert interpolate(tt_rise, slew, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew_step, load_step", [(-1, -1), (1, 1), (-1, 1), (1, -1), (0, 1), (1, 0)])
def test_interpolate_off_grid(tt_rise, slew_step, load_step):
    slew = {-1: tt_rise.index_1[0] - 1e-3, 0: tt_rise.index_1[3], 1: tt_rise.index_1[-1] + 1e-3}
    load = {-1: tt_rise.index_2[0] - 1e-3, 0: tt_rise.index_2[3], 1: tt_rise.index_2[-1] + 1e-3}
    with pytest.raises(TableError, match="outside the table"):
        interpolate(tt_rise, slew[slew_step], load[load_step])


@pytest.mark.parametrize("slew, load", [
    (0.4, 10.0),      # inner intervals of both axes
    (1.3, 300.0),     # last interval of both axes
    (0.1, 500.0),     # first slew interval, last load interval
    (1.45, 2.0),      # last slew interval, an inner load interval
])
def test_interpolate_ff_off_grid(ff_fall, slew, load):
    assert slew not in ff_fall.index_1 and load not in ff_fall.index_2
    assert interpolate(ff_fall, slew, load) == pytest.approx(bilinear(ff_fall, slew, load), rel=1e-12)


def test_interpolate_ff_last_intervals_are_used(ff_fall):
    # the point lies in the last interval of both axes, between 1.25 and 1.5 ns and 90.2349 and 551.048 pF
    assert ff_fall.index_1[-2] < 1.3 < ff_fall.index_1[-1]
    assert ff_fall.index_2[-2] < 300.0 < ff_fall.index_2[-1]
    t = (1.3 - 1.25) / 0.25
    u = (300.0 - 90.2349) / (551.048 - 90.2349)
    v = ff_fall.values[-2:, -2:]
    assert v.tolist() == [[6.1522289, 15.2034810], [6.2171512, 15.2678940]]
    expected = (1 - t) * (1 - u) * v[0, 0] + (1 - t) * u * v[0, 1] + t * (1 - u) * v[1, 0] + t * u * v[1, 1]
    assert interpolate(ff_fall, 1.3, 300.0) == pytest.approx(expected, rel=1e-12)


# curves of slew alone

def hand_curve(**precision):
    return Curve(np.array([0.1, 0.5, 1.5]), np.array([2.0, 2.6, 3.9]), **precision)


def test_interpolate_curve_hand_curve():
    curve = hand_curve()
    assert [interpolate_curve(curve, slew) for slew in (0.1, 0.5, 1.5)] == [2.0, 2.6, 3.9]

    # the slope is 1.5 in the first interval and 1.3 in the last
    assert interpolate_curve(curve, 0.2) == pytest.approx(2.0 + 0.25 * 0.6)
    assert interpolate_curve(curve, 1.0) == pytest.approx(2.6 + 0.5 * 1.3)
    assert interpolate_curve(curve, 1.4) == pytest.approx(3.77)
    assert interpolate_curve(curve, 1.5 - 1e-6) == pytest.approx(3.9 - 1.3e-6, abs=1e-12)


def test_interpolate_curve_takes_a_rounding_miss_as_the_end():
    curve = hand_curve()

    # 1e-12 of the largest end, 1.5e-12 here, is the slack
    assert interpolate_curve(curve, 1.5 + 1e-12) == 3.9
    assert interpolate_curve(curve, 0.1 - 1e-12) == 2.0
    for slew in (1.5 + 3e-12, 0.1 - 3e-12):
        with pytest.raises(TableError, match="outside the table"):
            interpolate_curve(curve, slew)


@pytest.mark.parametrize("slew, step, value", [(0.1, -1e-4, 2.0), (1.5, 2e-4, 3.9)])
def test_interpolate_curve_within_written_precision(slew, step, value):
    curve = hand_curve(precision_1=(1e-4, 2e-4))
    assert interpolate_curve(curve, slew + 0.9 * step) == value
    with pytest.raises(TableError, match="slew .* is outside the table"):
        interpolate_curve(curve, slew + 1.1 * step)

    # a curve built from floats has no written precision
    with pytest.raises(TableError, match="outside the table"):
        interpolate_curve(hand_curve(), slew + 0.9 * step)


@pytest.mark.parametrize("index_1, values, word", [
    ([0.1], [2.0], "two points"),
    ([0.5, 0.1, 1.5], [2.0, 2.6, 3.9], "increasing"),
    ([0.1, 0.5, 0.5], [2.0, 2.6, 3.9], "increasing"),
    ([0.1, math.nan, 1.5], [2.0, 2.6, 3.9], "increasing"),
    ([0.1, 0.5, 1.5], [2.0, 2.6], "shape"),
    ([0.1, 0.5, 1.5], [[2.0, 2.6, 3.9]], "shape"),
    ([0.1, 0.5, 1.5], [2.0, math.nan, 3.9], "finite"),
])
def test_curve_rejects_bad_grid(index_1, values, word):
    with pytest.raises(TableError, match=word):
        Curve(np.array(index_1), np.array(values))


@pytest.mark.parametrize("slew, word", [
    (math.nan, "outside the table"), ("fast", "must be a number"), (None, "must be a number"),
])
def test_interpolate_curve_rejects_a_bad_slew(slew, word):
    with pytest.raises(TableError, match=word):
        interpolate_curve(hand_curve(), slew)
