import csv
import re
from pathlib import Path

import pytest

from knownpad.corners import Corner, header_file
from knownpad.kit import KINDS, KitError, read_header
from knownpad.reference import (
    BOUNDS_PCT, KitGroup, Record, ComparisonError, Row, checked_records, compare, gate, median_error, medians,
    write_csv, write_histogram_png, write_report_md)
from knownpad.tables import TableError

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny_gpiov2.lib"
WHEN = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
OE_N_WHEN = "DM[2] & DM[1] & !DM[0] & !SLOW"


def out_pad(when):
    return {"OUT-PAD": KitGroup("OUT", None, when, KINDS)}


TINY_GROUPS = out_pad("!OE_N & !SLOW")


def row(netlist_class, error_pct, arc="OUT-PAD"):
    return Row(netlist_class=netlist_class, kind="cell_rise", slew_ns=0.1, load_pf=1.0,
               value_ns=1.0, kit_ns=1.0, error_pct=error_pct, header="case.lib", when="case", arc=arc)


def record(netlist_class, load_pf, slew_ns, kind, value_ns, arc=None):
    item = {"netlist_class": netlist_class, "load_pf": load_pf, "slew_ns": slew_ns,
            "kind": kind, "value_ns": value_ns}
    return item if arc is None else {**item, "arc": arc}


def raw_table(path, when, kind, related_pin="OUT", timing_type=None):
    # read straight from the text so the hand calculation does not trust the parser
    text = path.read_text()
    start = text.index("pin (PAD) {")
    end = text.index("\n\t\tpin (", start)
    wanted = "".join(when.split())
    found = []
    for block in re.findall(r"timing \(\) \{(.*?)\n\t\t\t\}", text[start:end], re.DOTALL):
        related = re.search(r'related_pin : "(\w+)"', block)[1]
        found_type = re.search(r'timing_type : "(\w+)"', block)[1]
        condition = "".join(re.search(r'when : "(.*?)"', block)[1].split())
        if (related == related_pin and timing_type in (None, found_type)
                and condition in (wanted, f"({wanted})")):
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
    assert gate([row("extracted", e) for e in (9.999, -9.999, 11.0)]) == {"OUT-PAD": pytest.approx(9.999)}
    with pytest.raises(ComparisonError, match=r"above its bound for OUT-PAD 10\.001 % \(bound 10 %\)"):
        gate([row("extracted", e) for e in (10.001, -10.001, 9.0)])
    with pytest.raises(ComparisonError, match="no extracted OUT-PAD rows"):
        gate([row("plain", 1.0)])


def test_gate_refuses_no_rows():
    with pytest.raises(ComparisonError, match="no extracted rows"):
        gate([])


@pytest.mark.parametrize("above", ["OUT-PAD", "enable"])
def test_gate_names_the_arc_above(above):
    within = "enable" if above == "OUT-PAD" else "OUT-PAD"
    rows = ([row("extracted", e, within) for e in (3.0, -12.0, 5.0)]
            + [row("extracted", e, above) for e in (11.0, -14.0, 20.0)])
    for ordered in (rows, list(reversed(rows))):
        assert medians(ordered) == {"OUT-PAD": pytest.approx(5.0 if within == "OUT-PAD" else 14.0),
                                    "enable": pytest.approx(14.0 if within == "OUT-PAD" else 5.0)}
        with pytest.raises(ComparisonError) as error:
            gate(ordered)
        assert f"for {above} 14.000 %" in str(error.value)
        assert within not in str(error.value)


def test_gate_bound_of_each_arc():
    rows = ([row("extracted", e, "enable") for e in (9.999, -9.999, 11.0)]
            + [row("extracted", e, "disable") for e in (10.001, -10.001, 9.0)])
    assert gate(rows[:3]) == {"enable": pytest.approx(9.999)}
    with pytest.raises(ComparisonError, match=r"above its bound for disable 10\.001 % \(bound 10 %\)$"):
        gate(rows)


def test_gate_takes_the_bound_of_each_arc_type():
    rows = ([row("extracted", e, "enable") for e in (12.0, -12.0, 9.0)]
            + [row("extracted", e, "disable") for e in (12.0, -12.0, 9.0)])
    assert gate(rows, bounds={"enable": 12.0, "disable": 12.0}) == {"enable": 12.0, "disable": 12.0}
    with pytest.raises(ComparisonError, match=r"for disable 12\.000 % \(bound 11\.99 %\)$"):
        gate(rows, bounds={"enable": 12.0, "disable": 11.99})
    with pytest.raises(ComparisonError, match=r"for enable 12\.000 % \(bound 10 %\)$"):
        gate(rows, bounds={"disable": 12.0})


@pytest.mark.parametrize("measured, passes", [(2.1998, True), (2.2002, False)])
def test_gate_through_compare(measured, passes):
    # the case table is 2.0 ns at slew 0.1 ns and total load 3.0 pF, the pad adding 1.0 pF
    rows = compare([record("extracted", 2.0, 0.1, "cell_rise", measured)], TINY, TINY_GROUPS)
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
                   tt_header, out_pad(WHEN))
    assert rows[0].kit_ns == pytest.approx(expected, rel=1e-12)
    assert rows[0].error_pct == pytest.approx((3.3 - expected) / expected * 100.0, rel=1e-9)
    assert rows[1].kit_ns == pytest.approx(3.2216296, abs=1e-9)
    assert rows[0].header == tt_header.name


def test_compare_every_kind(tt_header):
    # on the kit's grid in both axes, second slew by third load, so each row is the kit's own value there
    pad = read_header(tt_header).pins["PAD"].capacitance
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    expected, records = {}, []
    for kind in kinds:
        index_1, index_2, values = raw_table(tt_header, WHEN, kind)
        records.append(record("plain", index_2[2] - pad, index_1[1], kind, 2.0))
        expected[kind] = values[1][2]
        assert values[1][2] != values[2][1], kind
    assert len(set(expected.values())) == len(kinds)

    rows = compare(records, tt_header, out_pad(WHEN))
    assert [r.kind for r in rows] == list(kinds)
    for found in rows:
        assert found.kit_ns == pytest.approx(expected[found.kind], rel=1e-9), found.kind
        assert found.error_pct == pytest.approx((2.0 - expected[found.kind]) / expected[found.kind] * 100.0,
                                                rel=1e-9)


def test_compare_missing_group(tt_header):
    with pytest.raises(KitError, match="no pin PAD timing"):
        compare([record("extracted", 1.0, 0.26, "cell_rise", 3.3)], tt_header,
                out_pad("!OE_N & DM[2] & DM[1] & !DM[0]"))


def test_compare_outside_grid(tt_header):
    # with no outside load the net is below the first kit load point
    with pytest.raises(TableError, match=f"{tt_header.name}: cell_rise: load .* is outside the table"):
        compare([record("extracted", 0.0, 0.26, "cell_rise", 3.3)], tt_header, out_pad(WHEN))


def test_compare_bad_records():
    with pytest.raises(ComparisonError, match="no measured records"):
        compare([], TINY, TINY_GROUPS)
    with pytest.raises(ComparisonError, match="lacks value_ns"):
        compare([{"netlist_class": "plain", "load_pf": 2.0, "slew_ns": 0.1, "kind": "cell_rise"}],
                TINY, TINY_GROUPS)
    with pytest.raises(ComparisonError, match="unknown netlist class"):
        compare([record("typical", 2.0, 0.1, "cell_rise", 2.0)], TINY, TINY_GROUPS)
    with pytest.raises(ComparisonError, match="not finite"):
        compare([record("plain", 2.0, 0.1, "cell_rise", float("nan"))], TINY, TINY_GROUPS)
    rows = compare([Record("plain", 2.0, 0.1, "cell_rise", 2.0)], TINY, TINY_GROUPS)
    assert rows[0].error_pct == 0.0


# arc types

def test_record_without_arc_is_of_out_to_pad():
    [found] = checked_records([record("plain", 2.0, 0.1, "cell_rise", 2.0)])
    assert found.arc == "OUT-PAD"
    assert compare([found], TINY, TINY_GROUPS)[0].arc == "OUT-PAD"


def test_bad_arcs_fail():
    with pytest.raises(ComparisonError, match="unknown arc 'OE_N-PAD'"):
        checked_records([record("plain", 2.0, 0.1, "cell_rise", 2.0, "OE_N-PAD")])
    with pytest.raises(ComparisonError, match="unknown kind 'rise_transition' of arc disable"):
        checked_records([record("plain", 2.0, 0.1, "rise_transition", 2.0, "disable")])
    with pytest.raises(ComparisonError, match="no kit group for arc enable"):
        compare([record("plain", 2.0, 0.1, "cell_rise", 2.0, "enable")], TINY, TINY_GROUPS)


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_compare_oe_n_hand_calculation(tt_header, kind):
    pad = read_header(tt_header).pins["PAD"].capacitance
    load = 200.0
    expected = {}
    for arc in ("enable", "disable"):
        index_1, index_2, values = raw_table(tt_header, OE_N_WHEN, kind, "OE_N", f"three_state_{arc}")
        assert index_1[1] == 0.26 and index_2[5] < load + pad < index_2[6]

        # slew 0.26 ns is on the grid, so only the load is interpolated
        fraction = (load + pad - index_2[5]) / (index_2[6] - index_2[5])
        expected[arc] = values[1][5] + fraction * (values[1][6] - values[1][5])

    rows = compare([record("extracted", load, 0.26, kind, 3.0, arc) for arc in expected], tt_header)
    assert [r.arc for r in rows] == ["enable", "disable"]
    for r in rows:
        assert r.kit_ns == pytest.approx(expected[r.arc], rel=1e-12)
        assert r.when == OE_N_WHEN
    assert abs(rows[0].kit_ns - rows[1].kit_ns) > 0.1


# outputs

def test_outputs(tmp_path):
    records = [record("extracted", 1.0, 0.2, "cell_rise", 2.3),
               record("extracted", 1.5, 0.3, "cell_rise", 3.3),
               record("plain", 1.0, 0.2, "cell_rise", 2.9)]
    rows = compare(records, TINY, TINY_GROUPS)

    write_csv(rows, tmp_path / "reference.csv", "combined")
    with open(tmp_path / "reference.csv", newline="") as handle:
        table = list(csv.DictReader(handle))
    assert len(table) == 3
    assert float(table[0]["error_pct"]) == pytest.approx(rows[0].error_pct)
    assert {line["models"] for line in table} == {"combined"}

    write_histogram_png(rows, tmp_path / "reference.png")
    assert (tmp_path / "reference.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    write_report_md(rows, tmp_path / "reference.md", "run-tt25-0001", "models.lib", {"OUT-PAD": 12.5})
    report = (tmp_path / "reference.md").read_text()
    assert "run `run-tt25-0001` on the models of `models.lib`" in report
    assert "tiny_gpiov2.lib" in report
    assert "judged" not in report

    # the extracted rows are 8 and 17.5 % under the kit, just past a bound of 12.5 %
    assert "| OUT-PAD | extracted | 2 | 12.75 | -12.75 | 12.5 | no |" in report
    assert f"| {median_error(rows, 'plain'):.2f} | {rows[2].error_pct:+.2f} | 25 |" in report
    for r in rows:
        assert f"| {r.error_pct:+.2f} |" in report
    assert report.count("| extracted | cell_rise |") == 2


@pytest.fixture(scope="module")
def arc_rows(tt_header):
    records = [record("extracted", 1.0, 0.26, "cell_rise", 3.3, "OUT-PAD"),
               record("plain", 1.0, 0.26, "cell_rise", 3.5, "OUT-PAD"),
               record("extracted", 1.0, 0.26, "cell_fall", 3.6, "enable")]
    records += [record("extracted", load, 0.26, kind, 2.5, "disable")
                for load in (0.01, 1.0, 20.0) for kind in ("cell_rise", "cell_fall")]
    return compare(records, tt_header)


def test_csv_names_the_arc(arc_rows, tmp_path):
    write_csv(arc_rows, tmp_path / "reference.csv", "ngspice")
    with open(tmp_path / "reference.csv", newline="") as handle:
        header, *lines = list(csv.reader(handle))
    assert header[0] == "arc"
    assert [line[0] for line in lines] == [r.arc for r in arc_rows]


def test_report_has_a_section_per_arc(arc_rows, tmp_path):
    write_report_md(arc_rows, tmp_path / "reference.md", "run", "models.lib")
    report = (tmp_path / "reference.md").read_text()
    assert "no median below is judged" in report
    for arc in ("OUT-PAD", "enable", "disable"):
        assert f"| {arc} | extracted | " in report
    for title in ("OUT to PAD", "OE_N to PAD, three_state_enable", "OE_N to PAD, three_state_disable"):
        assert report.count(f"\n## {title}\n") == 1

    disable = report.split("## OE_N to PAD, three_state_disable")[1]
    for load in (0.01, 1.0, 20.0):
        for kind in ("cell_rise", "cell_fall"):
            assert disable.count(f"| extracted | {kind} | 0.26 | {load:g} | 2.5000 |") == 1
    assert "| plain |" not in disable


def test_histogram_has_a_row_per_arc(arc_rows, tmp_path):
    heights = {}
    for name, rows in (("one", arc_rows[:2]), ("three", arc_rows)):
        write_histogram_png(rows, tmp_path / f"{name}.png")
        heights[name] = int.from_bytes((tmp_path / f"{name}.png").read_bytes()[20:24], "big")
    assert heights["three"] == pytest.approx(3 * heights["one"], abs=2)


def test_histogram_of_errors_that_differ_by_rounding(tmp_path):
    rows = [row("extracted", error) for error in (3.0, 3.0 + 4e-16, 3.0, 3.0)]
    write_histogram_png(rows, tmp_path / "narrow.png")
    assert (tmp_path / "narrow.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_outputs_refuse_empty(tmp_path):
    with pytest.raises(ComparisonError):
        write_csv([], tmp_path / "empty.csv", "combined")
    with pytest.raises(ComparisonError):
        write_histogram_png([], tmp_path / "empty.png")
    with pytest.raises(ComparisonError):
        write_report_md([], tmp_path / "empty.md", "run", "models.lib")
    with pytest.raises(ComparisonError, match="name of the run"):
        write_report_md([row("extracted", 1.0)], tmp_path / "unnamed.md", " ", "models.lib")


def test_report_names_missing_class(tmp_path):
    write_report_md([row("extracted", 1.0)], tmp_path / "partial.md", "run", "models.lib", {})
    assert "| plain | 0 | no rows | | 25 | no |" in (tmp_path / "partial.md").read_text()
