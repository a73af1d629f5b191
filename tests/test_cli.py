import csv
import json
from pathlib import Path

import pytest

from knownpad import cli, flow, reference
from test_compare_record import FF, kit_records, write_study


def test_unknown_pad_fails_and_writes_nothing(tmp_path, capsys):
    status = cli.main(["liberty", "--pad", "nopad", "--out", str(tmp_path / "build"), "--lib", str(tmp_path / "lib")])
    assert status == 1
    assert "unknown pad nopad" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_unknown_corner_fails_and_writes_nothing(tmp_path, capsys):
    status = cli.main(["liberty", "--corners", "xx:25", "--out", str(tmp_path / "build"), "--lib", str(tmp_path / "lib")])
    assert status == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("knownpad liberty:") and len(error.splitlines()) == 1
    assert not any(tmp_path.iterdir())


def test_corner_without_temperature_fails(tmp_path, capsys):
    status = cli.main(["compare", "--corner", "tt", "--out", str(tmp_path / "build"), "--reports", str(tmp_path)])
    assert status == 1
    assert not any(tmp_path.iterdir())


def test_compare_from_record_writes_the_rows(tmp_path, capsys, no_simulation):
    record = tmp_path / "record.json"
    flow.write_compare_record(record, FF, {"extracted": "e", "plain": "p"},
                              kit_records(FF, {"extracted": -3.0, "plain": 15.0}))
    write_study(tmp_path / "reports", FF, {"extracted": -3.0})
    status = cli.main(["compare", "--from-record", str(record), "--reports", str(tmp_path / "reports")])
    assert status == 0, capsys.readouterr().err
    with open(tmp_path / "reports" / "kit-comparison-ff.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 2 * sum(len(group.kinds) * len(flow.compare_points(arc))
                                for arc, group in reference.KIT_GROUPS.items())
    first = rows[0]
    assert (first["arc"], first["netlist_class"], first["kind"], float(first["load_pf"])) == (
        "OUT-PAD", "extracted", "cell_rise", 0.01)
    assert float(first["error_pct"]) == pytest.approx(-3.0, rel=1e-9)
    assert {first["models"], first["header"]} == {"combined", "sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib"}
    assert sorted(path.name for path in (tmp_path / "reports").iterdir()) == [
        "kit-comparison-ff-ngspice.csv", "kit-comparison-ff.csv", "kit-comparison-ff.md", "kit-comparison-ff.png",
        "kit-comparison-tt-ngspice.csv", "kit-comparison-tt.csv"]


@pytest.mark.parametrize("text, reason", [(None, "not found"), ("{corner: ff}", "is not JSON")])
def test_compare_from_a_bad_record_fails_with_one_line(tmp_path, capsys, no_simulation, text, reason):
    record = tmp_path / "record.json"
    if text is not None:
        record.write_text(text)
    status = cli.main(["compare", "--from-record", str(record), "--reports", str(tmp_path / "reports")])
    assert status == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith(f"knownpad compare: compare record {record}") and reason in error
    assert len(error.splitlines()) == 1
    assert not (tmp_path / "reports").exists()


def test_compare_from_record_of_another_corner_fails(tmp_path, capsys, no_simulation):
    record = tmp_path / "record.json"
    flow.write_compare_record(record, FF, {"extracted": "e", "plain": "p"}, kit_records(FF, {"extracted": 0.0}))
    status = cli.main(["compare", "--corner", "tt:25", "--from-record", str(record),
                       "--reports", str(tmp_path / "reports")])
    assert status == 1
    assert "of corner ff:-40, not tt:25" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()


def test_cv_corner_and_temperature(tmp_path, capsys):
    assert cli.cv_corner("ss", 125.0) == "ss:125"
    assert cli.cv_corner("ff:-40", None) == "ff:-40"
    for corner, temp in (("ss", None), ("ss:125", 125.0)):
        status = cli.main(["cv", "--corner", corner, *(["--temp", f"{temp:g}"] if temp else []),
                           "--out", str(tmp_path / "build"), "--to", str(tmp_path / "cv")])
        assert status == 1
        assert capsys.readouterr().err.startswith("knownpad cv:")
    assert not any(tmp_path.iterdir())


def test_cv_refuses_a_supply_pin(tmp_path, capsys):
    status = cli.main(["cv", "--pin", "VDDIO", "--corner", "tt", "--temp", "25", "--to", str(tmp_path / "cv")])
    assert status == 1
    assert "not VDDIO" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_reduce_writes_every_view(tmp_path, capsys):
    status = cli.main(["reduce", "--net", "two", "--deck", "tests/cases/two_sections.spice", "--source-ohm", "1000",
                       "--out", str(tmp_path / "build"), "--to", str(tmp_path / "reduce")])
    assert status == 0, capsys.readouterr().err
    assert "pi model: C_near" in capsys.readouterr().out
    pi = json.loads((tmp_path / "reduce" / "two.json").read_text())["pi"]
    assert [pi["c_near"], pi["r_pi"], pi["c_far"]] == pytest.approx([0.0384615e-12, 676.0, 0.961538e-12], rel=1e-4)
    assert sorted(path.name for path in (tmp_path / "reduce").iterdir()) == [
        "net_cells.lib", "two.json", "two.md", "two.png", "two.spef", "two.v"]


def test_reduce_of_missing_net_fails_and_writes_nothing(tmp_path, capsys):
    status = cli.main(["reduce", "--net", "three", "--deck", "tests/cases/two_sections.spice", "--source-ohm", "1000",
                       "--out", str(tmp_path / "build"), "--to", str(tmp_path / "reduce")])
    assert status == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("knownpad reduce:") and "no subcircuit three" in error and len(error.splitlines()) == 1
    assert not any(tmp_path.iterdir())


def test_reduce_names_a_missed_delay_check(tmp_path, capsys):
    status = cli.main(["reduce", "--net", "ladder_one_20", "--deck", "tests/cases/ladder_one_20.spice",
                       "--source-ohm", "200,2000", "--out", str(tmp_path / "build"), "--to", str(tmp_path / "reduce")])
    assert status == 1
    error = capsys.readouterr().err
    assert "misses its delay-200ohm check" in error and "delay-2000ohm" not in error


def test_reduce_takes_sources_from_deck(tmp_path, capsys):
    deck = tmp_path / "two.spice"
    deck.write_text("* source_ohm two rise=1000 fall=2500\n" + Path("tests/cases/two_sections.spice").read_text())
    status = cli.main(["reduce", "--net", "two", "--deck", str(deck), "--out", str(tmp_path / "build"),
                       "--to", str(tmp_path / "reduce")])
    assert status == 0, capsys.readouterr().err
    assert sorted(json.loads((tmp_path / "reduce" / "two.json").read_text())["delays"]) == ["1000", "2500"]


def test_reduce_without_sources_anywhere_fails(tmp_path, capsys):
    status = cli.main(["reduce", "--net", "two", "--deck", "tests/cases/two_sections.spice",
                       "--out", str(tmp_path / "build"), "--to", str(tmp_path / "reduce")])
    assert status == 1
    assert "states the source of net two 0 times" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
