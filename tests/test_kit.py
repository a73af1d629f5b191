import re
from pathlib import Path

import numpy as np
import pytest

from knownpad.corners import Corner, header_file
from knownpad.kit import KINDS, SUPPLIES, KitError, kit_curve, kit_table, read_header, supplies
from knownpad.tables import TableError, interpolate

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny_gpiov2.lib"
WHEN = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
MODE = "DM[2] & DM[1] & !DM[0] & !SLOW"


@pytest.fixture(scope="module")
def tt_header():
    return header_file(Corner("tt", 25.0))


@pytest.fixture(scope="module")
def tt_rise(tt_header):
    return kit_table(tt_header, "PAD", "OUT", WHEN, "cell_rise")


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
    ('zstate_leak_threshold_pct : "0.1";', "has no zstate_leak_threshold_pct"),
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


@pytest.mark.parametrize("corner", [Corner("tt", 25.0), Corner("ss", 125.0), Corner("ff", -40.0)])
def test_disable_share_of_each_corner_header(corner):
    assert read_header(header_file(corner)).zstate_leak_threshold_pct == 0.1


@pytest.mark.parametrize("value", ['"0.0001"', '"99.9999"', "0.1"])
def test_disable_share_just_inside_each_end(tmp_path, value):
    case = tmp_path / "share.lib"
    case.write_text(TINY.read_text().replace('zstate_leak_threshold_pct : "0.1";',
                                             f"zstate_leak_threshold_pct : {value};"))
    assert read_header(case).zstate_leak_threshold_pct == float(value.strip('"'))


@pytest.mark.parametrize("value, reason", [
    ('"0"', "is 0, not a share between 0 and 100 %"),
    ('"100"', "is 100, not a share between 0 and 100 %"),
    ('"-0.1"', "is -0.1, not a share"),
    ('"100.5"', "is 100.5, not a share"),
    ('"low"', "is not a number"),
    ('"nan"', "is not finite"),
])
def test_disable_share_outside_or_garbled_fails(tmp_path, value, reason):
    case = tmp_path / "share.lib"
    case.write_text(TINY.read_text().replace('zstate_leak_threshold_pct : "0.1";',
                                             f"zstate_leak_threshold_pct : {value};"))
    with pytest.raises(KitError, match=f"share.lib: zstate_leak_threshold_pct {re.escape(reason)}"):
        read_header(case)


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


def test_kit_table_never_takes_a_group_that_only_contains_the_when(tt_header, tt_rise):
    # the DM = 010 group's text holds the configured condition, less its first '!'
    other = kit_table(tt_header, "PAD", "OUT", "!OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW", "cell_rise")
    assert not np.array_equal(other.values, tt_rise.values)


def test_kit_table_refuses_enable_and_disable_under_one_when(tt_header):
    with pytest.raises(KitError, match="2 groups"):
        kit_table(tt_header, "PAD", "OE_N", "DM[2] & DM[1] & !DM[0] & !SLOW", "cell_rise")



# enable and disable by timing_type

@pytest.mark.parametrize("kind, enable, disable", [
    ("cell_rise", 3.1392813, 2.3006252), ("cell_fall", 3.5940158, 2.2784232),
])
def test_kit_table_tells_enable_from_disable(tt_header, kind, enable, disable):
    enabled = kit_table(tt_header, "PAD", "OE_N", MODE, kind, timing_type="three_state_enable")
    disabled = kit_table(tt_header, "PAD", "OE_N", MODE, kind, timing_type="three_state_disable")
    assert enabled.values[0, 0] == enable
    assert disabled.values[0, 0] == disable
    assert not np.array_equal(enabled.values, disabled.values)


@pytest.mark.parametrize("timing_type", ["three_state_enable", "three_state_disable"])
@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_kit_table_by_type_never_takes_the_010_group(tt_header, timing_type, kind):
    # the DM = 010 when holds the configured one, less its first '!'
    other_mode = "!DM[2] & DM[1] & !DM[0] & !SLOW"
    assert MODE in other_mode
    configured = kit_table(tt_header, "PAD", "OE_N", MODE, kind, timing_type=timing_type)
    other = kit_table(tt_header, "PAD", "OE_N", other_mode, kind, timing_type=timing_type)
    assert not np.array_equal(configured.values, other.values)


def test_kit_table_missing_timing_type(tt_header):
    # the OE_N groups all carry a timing_type, and three_state_disable_rise exists for DM = 100 alone
    for timing_type in ("combinational", "three_state_disable_rise"):
        with pytest.raises(KitError, match=f"no pin PAD timing from OE_N .* of type {timing_type}$"):
            kit_table(tt_header, "PAD", "OE_N", MODE, "cell_rise", timing_type=timing_type)
    with pytest.raises(KitError, match="three_state_disable rise_transition is scalar"):
        kit_table(tt_header, "PAD", "OE_N", MODE, "rise_transition", timing_type="three_state_disable")


def test_kit_table_reads_a_group_without_timing_type_as_combinational():
    table = kit_table(TINY, "PAD", "OUT", "!OE_N & !SLOW", "cell_rise", timing_type="combinational")
    assert table.values.tolist() == [[1.0, 2.0], [4.0, 7.0]]
    with pytest.raises(KitError, match="of type three_state_enable"):
        kit_table(TINY, "PAD", "OUT", "!OE_N & !SLOW", "cell_rise", timing_type="three_state_enable")


# tables of slew alone

CURVE_TEMPLATE = """\
	lu_table_template ("del_1_3") {
		variable_1 : "input_net_transition";
		index_1("1, 2, 3");
	}
"""

DISABLE = """\
			timing () {
				related_pin : "OE_N";
				timing_type : "three_state_disable";
				when : "(  !DM[2] & !SLOW )";
				cell_rise ("del_1_3") {
					index_1("0.1, 0.5, 1.5");
					values("2.0, 2.6, 3.9");
				}
				cell_fall ("del_2_2") {
					index_1("0.1, 0.5");
					index_2("1.0, 3.0");
					values("1.0, 2.0", "4.0, 7.0");
				}
				rise_transition (scalar) {
					values("0.0");
				}
			}
"""


def curve_case(tmp_path, name="curve.lib", replace=()):
    cell = '\tcell ("sky130_fd_io__top_gpiov2") {'
    text = TINY.read_text().replace(cell, CURVE_TEMPLATE + cell, 1)
    text = text.replace("capacitance : 1.000000;\n", "capacitance : 1.000000;\n" + DISABLE, 1)
    for old, new in replace:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def disable_curve(path, kind="cell_rise", timing_type="three_state_disable"):
    return kit_curve(path, "PAD", "OE_N", "!DM[2] & !SLOW", kind, timing_type)


def test_kit_curve_case(tmp_path):
    curve = disable_curve(curve_case(tmp_path))
    assert curve.index_1.tolist() == [0.1, 0.5, 1.5]
    assert curve.values.tolist() == [2.0, 2.6, 3.9]
    assert curve.precision_1 == pytest.approx((5e-7, 5e-6), rel=1e-12)


def test_kit_curve_in_picoseconds(tmp_path):
    path = curve_case(tmp_path, "picoseconds.lib", (
        ('time_unit : "1ns";', 'time_unit : "1ps";'),
        ('index_1("0.1, 0.5, 1.5");', 'index_1("100, 500, 1500");'),
        ('values("2.0, 2.6, 3.9");', 'values("2000, 2600, 3900");')))
    curve = disable_curve(path)
    assert curve.index_1.tolist() == pytest.approx([0.1, 0.5, 1.5], rel=1e-12)
    assert curve.values.tolist() == pytest.approx([2.0, 2.6, 3.9], rel=1e-12)
    assert curve.precision_1 == pytest.approx((5e-7, 5e-6), rel=1e-12)


def test_kit_curve_and_kit_table_keep_to_their_axes(tmp_path, tt_header):
    path = curve_case(tmp_path)
    with pytest.raises(KitError, match="template del_2_2 has variable_2"):
        disable_curve(path, "cell_fall")
    with pytest.raises(KitError, match="template del_1_7_7 has variable_2"):
        kit_curve(tt_header, "PAD", "OE_N", MODE, "cell_rise", "three_state_disable")
    with pytest.raises(KitError, match="template del_1_3 has no variable_2"):
        kit_table(path, "PAD", "OE_N", "!DM[2] & !SLOW", "cell_rise", timing_type="three_state_disable")
    with pytest.raises(KitError, match="rise_transition is scalar"):
        disable_curve(path, "rise_transition")
    with pytest.raises(KitError, match="rise_transition is scalar"):
        kit_curve(tt_header, "PAD", "OE_N", MODE, "rise_transition", "three_state_disable")


def test_kit_curve_refuses_a_bad_table(tmp_path):
    two_rows = curve_case(tmp_path, "two_rows.lib", (
        ('values("2.0, 2.6, 3.9");', 'values("2.0, 2.6, 3.9", "2.1, 2.7, 4.0");'),))
    with pytest.raises(KitError, match="two_rows.lib: .*values hold 2 rows, not one"):
        disable_curve(two_rows)

    short = curve_case(tmp_path, "short.lib", (('values("2.0, 2.6, 3.9");', 'values("2.0, 2.6");'),))
    with pytest.raises(KitError, match="short.lib: .*cell_rise: curve values have shape"):
        disable_curve(short)

    path = curve_case(tmp_path)
    with pytest.raises(KitError, match="no pin PAD timing from OE_N .* of type three_state_enable"):
        disable_curve(path, timing_type="three_state_enable")
    with pytest.raises(KitError, match="0 cell_fall tables"):
        kit_curve(path, "PAD", "OUT", "!OE_N & !SLOW", "cell_fall", "combinational")


# written precision of the axis ends

def precise_case(tmp_path, index_1, index_2, picoseconds_femtofarads=False):
    text = TINY.read_text()
    for old, new in (('index_1("0.1, 0.5");', f'index_1("{index_1}");'),
                     ('index_2("1.0, 3.0");', f'index_2("{index_2}");')):
        assert text.count(old) == 2
        text = text.replace(old, new)
    if picoseconds_femtofarads:
        text = text.replace('time_unit : "1ns";', 'time_unit : "1ps";')
        text = text.replace('capacitive_load_unit(1.000000, "pf");', 'capacitive_load_unit(1.000000, "ff");')
    path = tmp_path / "precise.lib"
    path.write_text(text)
    return kit_table(path, "PAD", "OUT", "!OE_N & !SLOW", "cell_rise")


@pytest.mark.parametrize("slew, load, axis, direction, precision", [
    (0.0123457, 2.0, "slew", -1, 5e-8), (1.23457, 2.0, "slew", 1, 5e-6),
    (0.5, 1.05777, "load", -1, 5e-6), (0.5, 551.048, "load", 1, 5e-4),
])
def test_kit_table_reads_within_written_precision(tmp_path, slew, load, axis, direction, precision):
    table = precise_case(tmp_path, "0.0123457, 1.23457", "1.05777, 551.048")
    assert table.precision_1 == pytest.approx((5e-8, 5e-6), rel=1e-12)
    assert table.precision_2 == pytest.approx((5e-6, 5e-4), rel=1e-12)

    def at(step):
        return (slew + step, load) if axis == "slew" else (slew, load + step)

    assert interpolate(table, *at(0.9 * direction * precision)) == interpolate(table, slew, load)
    with pytest.raises(TableError, match=f"{axis} .* is outside the table"):
        interpolate(table, *at(1.1 * direction * precision))


def test_kit_table_precision_in_the_file_units(tmp_path):
    # 12.3457 ps is 0.0123457 ns, and 1057.77 fF is 1.05777 pF
    table = precise_case(tmp_path, "12.3457, 1234.57", "1057.77, 551048", picoseconds_femtofarads=True)
    assert table.index_1.tolist() == pytest.approx([0.0123457, 1.23457], rel=1e-12)
    assert table.precision_1 == pytest.approx((5e-8, 5e-6), rel=1e-12)
    assert table.precision_2 == pytest.approx((5e-6, 5e-4), rel=1e-12)


def test_kit_table_short_numbers_hold_six_digits():
    # 0.1 is read as 0.100000, since a six-digit writer drops trailing zeros, and not as 0.1 plus or minus 0.05
    table = kit_table(TINY, "PAD", "OUT", "!OE_N & !SLOW", "cell_rise")
    assert table.precision_1 == pytest.approx((5e-7, 5e-7), rel=1e-12)
    assert table.precision_2 == pytest.approx((5e-6, 5e-6), rel=1e-12)


def test_kit_table_refuses_a_bad_axis(tmp_path):
    with pytest.raises(KitError, match="precise.lib: .*cell_rise: table index_1 is not strictly increasing"):
        precise_case(tmp_path, "0.5, 0.1", "1.0, 3.0")
    with pytest.raises(KitError, match=r"precise.lib: .*index_2 is not a number \('3.0x'\)"):
        precise_case(tmp_path, "0.1, 0.5", "1.0, 3.0x")


@pytest.mark.parametrize("kind", KINDS)
def test_ff_first_load_reads_as_the_first_column(kind):
    # the kit writes the first load 1.05777 for its 0.01 pF plus a PAD of 1.047768 pF
    header = header_file(Corner("ff", -40.0))
    pad = read_header(header).pins["PAD"].capacitance
    assert pad == 1.047768
    table = kit_table(header, "PAD", "OUT", WHEN, kind)
    assert table.index_2[0] == 1.05777 > 0.01 + pad
    for i, slew in enumerate(table.index_1):
        assert interpolate(table, slew, 0.01 + pad) == table.values[i, 0]
