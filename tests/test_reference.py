import csv
import re
from pathlib import Path

import pytest

from knownpad.corners import Corner, header_file
from knownpad.kit import KitError, read_header
from knownpad.reference import (
    BOUNDS_PCT, Record, ComparisonError, Row, compare, gate, median_error, write_csv,
    write_histogram_png, write_report_md)
from knownpad.tables import TableError

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny_gpiov2.lib"
WHEN = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"


def row(netlist_class, error_pct):
    return Row(netlist_class=netlist_class, kind="cell_rise", slew_ns=0.1, load_pf=1.0,
               value_ns=1.0, kit_ns=1.0, error_pct=error_pct, header="case.lib", when="case")


def record(netlist_class, load_pf, slew_ns, kind, value_ns):
    return {"netlist_class": netlist_class, "load_pf": load_pf, "slew_ns": slew_ns,
            "kind": kind, "value_ns": value_ns}


def raw_table(path, when, kind):
    # read straight from the text so the hand calculation does not trust the parser
    text = path.read_text()
    start = text.index("pin (PAD) {")
    end = text.index("\n\t\tpin (", start)
    wanted = "".join(when.split())
    found = []
    for block in re.findall(r"timing \(\) \{(.*?)\n\t\t\t\}", text[start:end], re.DOTALL):
        related = re.search(r'related_pin : "(\w+)"', block)[1]
        condition = "".join(re.search(r'when : "(.*?)"', block)[1].split())
        if related == "OUT" and condition in (wanted, f"({wanted})"):
            found.append(block)
    [block] = found
    table = re.search(kind + r' \("\w+"\) \{\s*index_1\("(.*?)"\);\s*index_2\("(.*?)"\);'
                      r'\s*values\((.*?)\);', block, re.DOTALL)
    index_1 = [float(x) for x in table[1].split(",")]
    index_2 = [float(x) for x in table[2].split(",")]
    rows = [[float(x) for x in line.split(",")] for line in re.findall(r'"(.*?)"', table[3])]
    return index_1, index_2, rows


@pytest.fixture(scope="module")
def tt_header():
    return header_file(Corner("tt", 25.0))


# medians

@pytest.mark.parametrize("errors, expected", [
    ([3.0, -12.0, 5.0], 5.0),
    ([5.0, -12.0, 3.0], 5.0),
    ([2.0, -8.0, 4.0, 6.0], 5.0),
    ([6.0, 4.0, -8.0, 2.0], 5.0),
])
def test_median_error(errors, expected):
    rows = [row("extracted", error) for error in errors] + [row("plain", 100.0)]
    assert median_error(rows, "extracted") == expected
    assert median_error(list(reversed(rows)), "extracted") == expected
    assert median_error(rows, "plain") == 100.0


def test_median_error_empty_class():
    with pytest.raises(ComparisonError, match="no plain rows"):
        median_error([row("extracted", 1.0)], "plain")
    with pytest.raises(ComparisonError, match="no extracted rows"):
        median_error([], "extracted")


# gate

def test_gate_bound():
    assert gate([row("extracted", e) for e in (9.999, -9.999, 11.0)]) == pytest.approx(9.999)
    with pytest.raises(ComparisonError, match="above the 10 % bound"):
        gate([row("extracted", e) for e in (10.001, -10.001, 9.0)])
    with pytest.raises(ComparisonError, match="no extracted rows"):
        gate([row("plain", 1.0)])


@pytest.mark.parametrize("measured, passes", [(2.1998, True), (2.2002, False)])
def test_gate_through_compare(measured, passes):
    # the case table is 2.0 ns at slew 0.1 ns and total load 3.0 pF, the pad adding 1.0 pF
    rows = compare([record("extracted", 2.0, 0.1, "cell_rise", measured)], TINY, "!OE_N & !SLOW")
    assert rows[0].kit_ns == 2.0
    assert rows[0].error_pct == pytest.approx((measured - 2.0) / 2.0 * 100.0)
    if passes:
        gate(rows)
    else:
        with pytest.raises(ComparisonError):
            gate(rows)


# comparison with the kit

def test_compare_hand_calculation(tt_header):
    pad = read_header(tt_header).pins["PAD"].capacitance
    index_1, index_2, values = raw_table(tt_header, WHEN, "cell_rise")
    assert index_1[1] == 0.26

    # slew 0.26 ns is on the grid, so only the load is interpolated
    load = 0.01 + pad
    fraction = (load - index_2[0]) / (index_2[1] - index_2[0])
    expected = values[1][0] + fraction * (values[1][1] - values[1][0])

    rows = compare([record("extracted", 0.01, 0.26, "cell_rise", 3.3),
                    record("plain", index_2[1] - pad, 0.26, "cell_rise", 3.3)],
                   tt_header, WHEN)
    assert rows[0].kit_ns == pytest.approx(expected, rel=1e-12)
    assert rows[0].error_pct == pytest.approx((3.3 - expected) / expected * 100.0, rel=1e-9)
    assert rows[1].kit_ns == pytest.approx(3.2216296, abs=1e-9)
    assert rows[0].header == tt_header.name


def test_compare_every_kind(tt_header):
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    rows = compare([record("plain", 1.0, 0.5, kind, 2.0) for kind in kinds], tt_header, WHEN)
    assert [r.kind for r in rows] == list(kinds)
    assert all(r.kit_ns > 0 for r in rows)


def test_compare_missing_group(tt_header):
    with pytest.raises(KitError, match="no pin PAD timing"):
        compare([record("extracted", 1.0, 0.26, "cell_rise", 3.3)], tt_header,
                "!OE_N & DM[2] & DM[1] & !DM[0]")


def test_compare_outside_grid(tt_header):
    # with no outside load the net is below the first kit load point
    with pytest.raises(TableError, match=f"{tt_header.name}: cell_rise: load .* is outside the table"):
        compare([record("extracted", 0.0, 0.26, "cell_rise", 3.3)], tt_header, WHEN)


def test_compare_bad_records():
    with pytest.raises(ComparisonError, match="no measured records"):
        compare([], TINY, "!OE_N & !SLOW")
    with pytest.raises(ComparisonError, match="lacks value_ns"):
        compare([{"netlist_class": "plain", "load_pf": 2.0, "slew_ns": 0.1, "kind": "cell_rise"}],
                TINY, "!OE_N & !SLOW")
    with pytest.raises(ComparisonError, match="unknown netlist class"):
        compare([record("typical", 2.0, 0.1, "cell_rise", 2.0)], TINY, "!OE_N & !SLOW")
    with pytest.raises(ComparisonError, match="not finite"):
        compare([record("plain", 2.0, 0.1, "cell_rise", float("nan"))], TINY, "!OE_N & !SLOW")
    rows = compare([Record("plain", 2.0, 0.1, "cell_rise", 2.0)], TINY, "!OE_N & !SLOW")
    assert rows[0].error_pct == 0.0


# outputs

def test_outputs(tmp_path):
    records = [record("extracted", 1.0, 0.2, "cell_rise", 2.3),
               record("extracted", 1.5, 0.3, "cell_rise", 3.3),
               record("plain", 1.0, 0.2, "cell_rise", 2.9)]
    rows = compare(records, TINY, "!OE_N & !SLOW")

    write_csv(rows, tmp_path / "reference.csv")
    with open(tmp_path / "reference.csv", newline="") as handle:
        table = list(csv.DictReader(handle))
    assert len(table) == 3
    assert float(table[0]["error_pct"]) == pytest.approx(rows[0].error_pct)

    write_histogram_png(rows, tmp_path / "reference.png")
    assert (tmp_path / "reference.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    write_report_md(rows, tmp_path / "reference.md", "run-tt25-0001")
    report = (tmp_path / "reference.md").read_text()
    assert "run-tt25-0001" in report
    assert "tiny_gpiov2.lib" in report
    for name, bound in BOUNDS_PCT.items():
        assert f"| {name} | " in report
        assert f"| {median_error(rows, name):.2f} | {bound:g} |" in report
    for r in rows:
        assert f"| {r.error_pct:+.2f} |" in report
    assert report.count("| extracted | cell_rise |") == 2


def test_histogram_of_errors_that_differ_by_rounding(tmp_path):
    rows = [row("extracted", error) for error in (3.0, 3.0 + 4e-16, 3.0, 3.0)]
    write_histogram_png(rows, tmp_path / "narrow.png")
    assert (tmp_path / "narrow.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_outputs_refuse_empty(tmp_path):
    with pytest.raises(ComparisonError):
        write_csv([], tmp_path / "empty.csv")
    with pytest.raises(ComparisonError):
        write_histogram_png([], tmp_path / "empty.png")
    with pytest.raises(ComparisonError):
        write_report_md([], tmp_path / "empty.md", "run")
    with pytest.raises(ComparisonError, match="name of the run"):
        write_report_md([row("extracted", 1.0)], tmp_path / "unnamed.md", " ")


def test_report_names_missing_class(tmp_path):
    write_report_md([row("extracted", 1.0)], tmp_path / "partial.md", "run")
    assert "| plain | 0 | no rows | 25 | no |" in (tmp_path / "partial.md").read_text()
