import math
import re
from pathlib import Path

import numpy as np
import pytest

from knownpad.kit import (
    KINDS, PAD, SUPPLIES, Corner, KitError, Table, comparable, header_file, interpolate,
    kit_table, parse_corners, read_header, supplies)

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny_gpiov2.lib"
WHEN = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"


@pytest.fixture(scope="module")
def tt_header():
    return header_file(Corner("tt", 25.0))


@pytest.fixture(scope="module")
def tt_rise(tt_header):
    return kit_table(tt_header, "PAD", "OUT", WHEN, "cell_rise")


# corners

def test_parse_corners():
    assert parse_corners("tt:25,ss:125,ff:-40") == [
        Corner("tt", 25.0), Corner("ss", 125.0), Corner("ff", -40.0)]
    assert parse_corners(" tt : 25 , ff:-40.5 ") == [Corner("tt", 25.0), Corner("ff", -40.5)]


@pytest.mark.parametrize("text, word", [
    ("", "empty"),
    ("tt:25,", "empty"),
    ("sf:25", "unknown process"),
    ("hh:25", "unknown process"),
    ("tt", "no temperature"),
    ("tt:", "no temperature"),
    ("tt:warm", "not a number"),
    ("ss:nan", "not finite"),
])
def test_parse_corners_rejects(text, word):
    with pytest.raises(KitError) as error:
        parse_corners(text)
    assert word in str(error.value)
    assert "\n" not in str(error.value)


# header choice

@pytest.mark.parametrize("corner, stem", [
    ("tt:25", "tt_tt_025C_1v80_3v30"),
    ("ss:125", "ss_ss_100C_1v60_3v00"),
    ("ff:-40", "ff_ff_n40C_1v95_5v50"),
])
def test_header_file(corner, stem):
    [parsed] = parse_corners(corner)
    assert header_file(parsed).name == f"{PAD}_{stem}.lib"


def test_header_file_ambiguous():
    # the three ss_ss -40 C headers share one VDDIO, so the rule cannot pick one
    with pytest.raises(KitError, match="ambiguous"):
        header_file(Corner("ss", -40.0))


def test_header_file_unknown_pad():
    with pytest.raises(KitError, match="no Liberty"):
        header_file(Corner("tt", 25.0), pad="sky130_fd_io__top_nopad")


def test_header_file_unknown_kit():
    with pytest.raises(KitError, match="unknown kit nokit"):
        header_file(Corner("tt", 25.0), kit="nokit")


@pytest.mark.parametrize("corner, expected", [("tt:25", True), ("ff:-40", True), ("ss:125", False)])
def test_comparable(corner, expected):
    [parsed] = parse_corners(corner)
    ok, reason = comparable(parsed)
    assert ok is expected
    if expected:
        assert reason is None
    else:
        assert "100 C" in reason and "125 C" in reason


# header contents

def test_read_header_tt(tt_header):
    header = read_header(tt_header)
    assert header.library == tt_header.stem
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == 1.0
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.leakage_power_unit == "1nW"
    assert header.pulling_resistance_unit == "1kohm"
    assert header.input_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_rise == 20.0
    assert header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.nom_temperature == 25.0
    assert header.operating_conditions.temperature == 25.0
    assert header.operating_conditions.name.startswith("tt_tt")

    pad = header.pins["PAD"]
    assert pad.capacitance == 1.117215
    assert (pad.direction, pad.related_power_pin, pad.related_ground_pin) == (
        "inout", "VDDIO", "VSSIO")
    assert header.pins["OUT"].direction == "input"
    assert header.pins["DM[2]"].related_power_pin == "VCCD"
    assert set(header.pg_pins) == set(SUPPLIES)


def test_supplies_follow_header_name(tt_header):
    match = re.search(r"_(\d+)v(\d+)_(\d+)v(\d+)\.lib$", tt_header.name)
    vccd = float(f"{match[1]}.{match[2]}")
    vddio = float(f"{match[3]}.{match[4]}")
    volts = supplies(read_header(tt_header))
    assert list(volts) == list(SUPPLIES)
    assert volts["VCCD"] == volts["VCCHIB"] == vccd
    for name in ("VDDA", "VDDIO", "VDDIO_Q", "VSWITCH"):
        assert volts[name] == vddio
    for name in ("VSSA", "VSSD", "VSSIO", "VSSIO_Q"):
        assert volts[name] == 0.0


def test_read_header_case():
    header = read_header(TINY)
    assert header.library == "tiny_gpiov2_case"
    assert header.pins["PAD"].capacitance == 1.0
    assert header.pins["OUT"].capacitance is None
    assert supplies(header)["VDDIO"] == 3.3


@pytest.mark.parametrize("line, item", [
    ('time_unit : "1ns";', "time_unit"),
    ("nom_voltage : 1.800000;", "nom_voltage"),
    ("\t\ttemperature : 25.000000;", "operating_conditions tiny_1p80v_x_3p30v_025C has no temperature"),
    ('related_ground_pin : "VSSIO";', "related_ground_pin"),
    ('capacitive_load_unit(1.000000, "pf");', "capacitive_load_unit"),
])
def test_read_header_missing_item(tmp_path, line, item):
    text = TINY.read_text()
    assert line in text
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace(line, "", 1))
    with pytest.raises(KitError) as error:
        read_header(broken)
    assert "broken.lib" in str(error.value)
    assert item in str(error.value)


def test_read_header_garbled(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(TINY.read_text().replace("nom_voltage : 1.800000;", "nom_voltage : high;"))
    with pytest.raises(KitError, match="garbled.lib.*nom_voltage"):
        read_header(garbled)

    unbalanced = tmp_path / "unbalanced.lib"
    unbalanced.write_text(TINY.read_text().rstrip().rstrip("}"))
    with pytest.raises(KitError, match="unbalanced.lib"):
        read_header(unbalanced)

    with pytest.raises(KitError, match="absent.lib"):
        read_header(tmp_path / "absent.lib")


def test_supplies_missing_voltage(tmp_path):
    broken = tmp_path / "nosupply.lib"
    broken.write_text(TINY.read_text().replace('voltage_map("VSWITCH", 3.3);', ""))
    with pytest.raises(KitError, match="nosupply.lib.*VSWITCH"):
        supplies(read_header(broken))


# kit tables

@pytest.mark.parametrize("kind", KINDS)
def test_kit_table_out_to_pad(tt_header, kind):
    table = kit_table(tt_header, "PAD", "OUT", WHEN, kind)
    pad = read_header(tt_header).pins["PAD"].capacitance
    assert table.values.shape == (table.index_1.size, table.index_2.size)
    assert np.all(table.values > 0)
    assert table.index_2[0] - pad == pytest.approx(0.01, abs=1e-5)


def test_kit_table_when_spelling(tt_header, tt_rise):
    for when in ("(!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW)", " ( ( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) ) "):
        assert np.array_equal(kit_table(tt_header, "PAD", "OUT", when, "cell_rise").values,
                              tt_rise.values)


def test_kit_table_missing(tt_header):
    with pytest.raises(KitError, match="no pin PAD timing"):
        kit_table(tt_header, "PAD", "OUT", "!OE_N & DM[2] & DM[1] & !DM[0]", "cell_rise")
    with pytest.raises(KitError, match="no pin PAD timing"):
        kit_table(tt_header, "PAD", "OE_N", WHEN, "cell_rise")
    with pytest.raises(KitError, match="unknown table kind"):
        kit_table(tt_header, "PAD", "OUT", WHEN, "rise_power")
    with pytest.raises(KitError, match="no pin NOPIN"):
        kit_table(tt_header, "NOPIN", "OUT", WHEN, "cell_rise")


def test_kit_table_case():
    table = kit_table(TINY, "PAD", "OUT", "!OE_N & !SLOW", "cell_rise")
    assert table.index_1.tolist() == [0.1, 0.5]
    assert table.index_2.tolist() == [1.0, 3.0]
    assert table.values.tolist() == [[1.0, 2.0], [4.0, 7.0]]
    assert kit_table(TINY, "PAD", "OUT", "(!OE_N & SLOW)", "cell_rise").values[0, 0] == 10.0
    with pytest.raises(KitError, match="scalar"):
        kit_table(TINY, "PAD", "OUT", "!OE_N & !SLOW", "rise_transition")
    with pytest.raises(KitError, match="0 cell_fall tables"):
        kit_table(TINY, "PAD", "OUT", "!OE_N & !SLOW", "cell_fall")


# interpolation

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
    with pytest.raises(KitError, match="outside the table"):
        interpolate(tt_rise, slew[slew_step], load[load_step])


def test_interpolate_hand_table():
    table = Table(np.array([0.1, 0.5]), np.array([1.0, 3.0]), np.array([[1.0, 2.0], [4.0, 7.0]]))

    # t = 0.25 along slew and u = 0.25 along load
    assert interpolate(table, 0.2, 1.5) == pytest.approx(
        0.75 * 0.75 * 1.0 + 0.75 * 0.25 * 2.0 + 0.25 * 0.75 * 4.0 + 0.25 * 0.25 * 7.0)
    assert interpolate(table, 0.2, 1.5) == pytest.approx(2.125)
    assert interpolate(table, 0.4, 2.5) == pytest.approx(5.125)
    assert [interpolate(table, s, c) for s in (0.1, 0.5) for c in (1.0, 3.0)] == [1.0, 2.0, 4.0, 7.0]

    for slew, load in ((0.5 + 1e-9, 2.0), (0.1 - 1e-9, 2.0), (0.3, 3.0 + 1e-9),
                       (0.3, 1.0 - 1e-9), (math.nan, 2.0)):
        with pytest.raises(KitError):
            interpolate(table, slew, load)


def test_interpolate_takes_a_rounding_miss_as_the_end():
    table = Table(np.array([0.1, 0.5]), np.array([1.0, 3.0]), np.array([[1.0, 2.0], [4.0, 7.0]]))

    # 1e-12 of the largest end is the slack; 2e-12 is past it
    assert interpolate(table, 0.5, 3.0 + 2e-12) == 7.0
    assert interpolate(table, 0.1 - 4e-13, 1.0 - 2e-12) == 1.0
    for slew, load in ((0.5, 3.0 + 4e-12), (0.1 - 1e-12, 1.0)):
        with pytest.raises(KitError, match="outside the table"):
            interpolate(table, slew, load)


def test_table_rejects_bad_grid():
    with pytest.raises(KitError, match="increasing"):
        Table(np.array([0.5, 0.1]), np.array([1.0, 3.0]), np.ones((2, 2)))
    with pytest.raises(KitError, match="shape"):
        Table(np.array([0.1, 0.5]), np.array([1.0, 3.0]), np.ones((2, 3)))
    with pytest.raises(KitError, match="two points"):
        Table(np.array([0.1]), np.array([1.0, 3.0]), np.ones((1, 2)))


def test_kit_table_never_takes_a_group_that_only_contains_the_when(tt_header, tt_rise):
    # the DM = 010 group's text holds the configured condition, less its first '!'
    other = kit_table(tt_header, "PAD", "OUT", "!OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW", "cell_rise")
    assert not np.array_equal(other.values, tt_rise.values)


def test_kit_table_refuses_enable_and_disable_under_one_when(tt_header):
    with pytest.raises(KitError, match="2 groups"):
        kit_table(tt_header, "PAD", "OE_N", "DM[2] & DM[1] & !DM[0] & !SLOW", "cell_rise")
