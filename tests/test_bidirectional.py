import re
from pathlib import Path

import pytest

from knownpad import bench, corners, flow, kit, liberty, ngspice

ROOT = Path(__file__).resolve().parents[1]
FIVE = ["AMUXBUS_A", "AMUXBUS_B", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD_A_NOESD_H"]

REPORT = """# Liberty at tt:25

## Pin capacitance

The average over the pin's swing, with the kit header's value for reference:

| Pin | Capacitance (pF) | Kit header (pF) |
|---|---|---|
| ANALOG_EN | 0.03855 | 0.03278 |
| OUT | 0.04209 | 0.03 |
| PAD | 1.96 | 1.117 |

PAD's value is the bias average of its junction law.
"""


def test_bidirectional_pins_leave_out_pad_and_supplies(schematic_file):
    directions = liberty.pininfo(schematic_file)
    assert sorted(flow.bidirectional_pins(directions, kit.SUPPLIES)) == FIVE
    assert flow.bidirectional_pins({"PAD": "inout", "VDDIO": "inout", "X": "inout", "Y": "input"}, ["VDDIO"]) == ["X"]


@pytest.fixture(scope="module")
def pad_bench():
    return bench.Bench.load(corners.parse_corners("tt:25")[0], flow.paths(ROOT / "build")["extracted"], "extracted")


def test_inputs_hold_pad_and_the_bidirectional_pins_leave_it_open(pad_bench, tmp_path, monkeypatch):
    jobs = []

    def capture(found, workers):
        jobs.extend(found)
        raise RuntimeError("captured")

    monkeypatch.setattr(ngspice, "run_all", capture)
    with pytest.raises(RuntimeError, match="captured"):
        flow.pin_capacitances(pad_bench, ["OUT", "OE_N"], FIVE, 2, tmp_path, 0.1)
    *inputs, opened = [job.deck for job in jobs]
    assert len(inputs) == 2
    for deck in inputs:
        assert re.search(r"^VPAD PAD 0 0(\.0)?$", deck, re.M)
        assert not re.search(r"^RP", deck, re.M)
    assert not re.search(r"^V\w* PAD 0", opened, re.M)
    for pin in FIVE:
        assert re.search(rf"^RP{pin} P_{pin} {pin} 1e\+15$", opened, re.M)
        assert f"alter RP{pin} 0.001" in opened
    high = pad_bench.rail("OE_N", 1)
    assert re.search(rf"^VOE_N OE_N 0 {re.escape(str(high))}$", opened, re.M)
    for pin in ("OUT", "ANALOG_EN", "ANALOG_POL", "ANALOG_SEL"):
        assert re.search(rf"^V{pin} {pin} 0 0(\.0)?$", opened, re.M)


def test_capacitance_rows_join_in_order():
    rows = {"PAD_A_NOESD_H": "| PAD_A_NOESD_H | 1.962 | none |", "AMUXBUS_A": "| AMUXBUS_A | 0.1665 | 0.1485 |"}
    written = flow.add_capacitance_rows(REPORT, rows, "knownpad liberty --corners tt:25 --add-bidirectional")
    table = [line.split("|")[1].strip() for line in written.splitlines() if line.startswith("| ") and "(pF)" not in line]
    assert table == ["AMUXBUS_A", "ANALOG_EN", "OUT", "PAD", "PAD_A_NOESD_H"]
    assert ("| PAD_A_NOESD_H | 1.962 | none |\n\nThe rows of AMUXBUS_A and PAD_A_NOESD_H were added by "
            "`knownpad liberty --corners tt:25 --add-bidirectional`.\n\nPAD's value") in written
    assert written.endswith("junction law.\n")


def test_capacitance_row_of_a_pin_written_already_fails():
    with pytest.raises(liberty.LibertyError, match="row of OUT already"):
        flow.add_capacitance_rows(REPORT, {"OUT": "| OUT | 0.1 | none |"}, "run")


@pytest.mark.parametrize("report, count", [(REPORT.replace("| Pin |", "| Pins |"), 0), (REPORT + REPORT, 2)])
def test_report_without_one_capacitance_table_fails(report, count):
    with pytest.raises(liberty.LibertyError, match=f"holds {count} pin capacitance tables"):
        flow.add_capacitance_rows(report, {"AMUXBUS_A": "| AMUXBUS_A | 0.1 | none |"}, "run")
