import json

import pytest

from knownpad import arcs, bench, corners, flow, kit, modelsets, ngspice, oe_n, pad_in, reference, tables

FF = corners.Corner("ff", -40.0)


def load_steps(arc):
    return sorted({load for _, load in flow.compare_points(arc)})


def kit_records(corner, errors_pct):
    """Records at the comparison's points, each off the kit's value by the error of its netlist class plus
    0.1 % for each load step, so that no histogram has a single value. A table on PAD is read at the outside
    load plus the kit's PAD capacitance, the table on IN at the load on IN."""
    header = corners.header_file(corner)
    pad = kit.read_header(header).pins["PAD"].capacitance
    records = []
    for arc, group in reference.KIT_GROUPS.items():
        added = pad if group.pin == "PAD" else 0.0
        for netlist_class, error in errors_pct.items():
            for kind in group.kinds:
                table = kit.kit_table(header, group.pin, group.related_pin, group.when, kind,
                                      timing_type=group.timing_type)
                for slew, load in flow.compare_points(arc):
                    value = tables.interpolate(table, slew, load + added)
                    factor = 1 + (error + 0.1 * load_steps(arc).index(load)) / 100
                    records.append(reference.Record(netlist_class, load, slew, kind, factor * value, arc))
    return records


def write_study(reports, corner, errors_pct):
    """The kit comparisons that the model-set rule reads beside one of corner: tt:25 on both sets with no error,
    and corner on the older set with the given errors, so that every shift is nought and every bound 10 %."""
    reports.mkdir(parents=True, exist_ok=True)
    for at, errors, model_set in ((modelsets.BASE, {"extracted": 0.0}, "combined"),
                                  (modelsets.BASE, {"extracted": 0.0}, "ngspice"),
                                  (corner, errors_pct, "ngspice")):
        rows = reference.compare(kit_records(at, errors), corners.header_file(at))
        reference.write_csv(rows, modelsets.csv_path(reports, at, model_set), model_set)


def test_record_round_trip(tmp_path):
    records = kit_records(FF, {"extracted": 0.0, "plain": 10.0})
    path = tmp_path / "record.json"
    files = {"extracted": tmp_path / "pad.extracted.spice", "plain": tmp_path / "pad.plain.spice"}
    flow.write_compare_record(path, FF, files, records)

    written = json.loads(path.read_text())
    assert written["corner"] == "ff:-40"
    assert written["netlists"]["plain"] == str(files["plain"])
    assert written["records"][0] == {"arc": "OUT-PAD", "netlist_class": "extracted", "load_pf": 0.01,
                                     "slew_ns": 0.1, "kind": "cell_rise", "value_ns": records[0].value_ns}
    assert written["models"] == str(kit.models().resolve())
    assert flow.read_compare_record(path) == (FF, records, kit.models().resolve())


def test_record_written_before_the_oe_n_arcs_is_of_out_to_pad(tmp_path):
    path = tmp_path / "record.json"
    flow.write_compare_record(path, FF, {"extracted": "e", "plain": "p"}, kit_records(FF, {"extracted": 0.0}))
    written = json.loads(path.read_text())
    for item in written["records"]:
        del item["arc"]
    path.write_text(json.dumps(written))
    _, records, _ = flow.read_compare_record(path)
    assert {item.arc for item in records} == {"OUT-PAD"}


def test_compare_from_record(tmp_path, no_simulation):
    path = tmp_path / "record.json"
    flow.write_compare_record(path, FF, {"extracted": "e", "plain": "p"},
                              kit_records(FF, {"extracted": 2.0, "plain": 20.0}))
    write_study(tmp_path / "reports", FF, {"extracted": 2.0})
    rows = flow.compare_record(path, tmp_path / "reports")
    assert len(rows) == 2 * sum(len(group.kinds) * len(flow.compare_points(arc))
                                for arc, group in reference.KIT_GROUPS.items())
    for row in rows:
        step = load_steps(row.arc).index(row.load_pf)
        error = 2.0 if row.netlist_class == "extracted" else 20.0
        assert row.error_pct == pytest.approx(error + 0.1 * step, rel=1e-9)
        assert row.header == "sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib"

    # seven loads on PAD, whose middle step is 3; six loads on IN, whose median lies between steps 2 and 3
    assert reference.medians(rows) == {"OUT-PAD": pytest.approx(2.3, rel=1e-9), "enable": pytest.approx(2.3, rel=1e-9),
                                       "disable": pytest.approx(2.3, rel=1e-9), "PAD-IN": pytest.approx(2.25, rel=1e-9)}
    report = (tmp_path / "reports" / "kit-comparison-ff.md").read_text()
    assert f"--corner ff:-40 --from-record {path}" in report


def test_compare_keeps_its_record_when_the_kit_refuses(tmp_path, monkeypatch, capsys):
    # the stub measures past the kit's last load of 551.048 pF, so the comparison stops after the runs
    files = {"extracted": tmp_path / "pad.extracted.spice", "plain": tmp_path / "pad.plain.spice"}
    monkeypatch.setattr(flow, "ensure_netlists", lambda out, config: files)
    monkeypatch.setattr(bench.Bench, "load", lambda corner, path, netlist_class, models: netlist_class)
    measured = {arcs.Point(0.1, 1.0): dict.fromkeys(kit.KINDS, 2.0),
                arcs.Point(0.1, 600.0): dict.fromkeys(kit.KINDS, 30.0)}
    monkeypatch.setattr(arcs, "simulate", lambda pad_bench, points, workers, folder: measured)
    monkeypatch.setattr(oe_n, "simulate_enable", lambda pad_bench, points, workers, folder: measured)
    monkeypatch.setattr(pad_in, "simulate", lambda pad_bench, points, workers, folder: {
        arcs.Point(0.1, 0.5): dict.fromkeys(kit.KINDS, 1.5)})
    monkeypatch.setattr(oe_n, "disable_jobs", lambda pad_bench, points, workers, folder: [(points, "disable")])
    monkeypatch.setattr(ngspice, "run", lambda job: [tmp_path / "disable.raw"])
    monkeypatch.setattr(oe_n, "measure_disable", lambda path, point, pad_bench: {"cell_rise": 2.5, "cell_fall": 2.4})
    monkeypatch.setattr(flow, "disable_shares", lambda path, point, pad_bench: {})

    with pytest.raises(tables.TableError, match="load 601.047768 is outside the table"):
        flow.compare(FF, tmp_path / "build", tmp_path / "reports", 1, "none.toml")

    path = tmp_path / "build" / "runs" / "compare_ff_-40" / "record.json"
    assert f"wrote {path}" in capsys.readouterr().out
    corner, records, models = flow.read_compare_record(path)
    assert (corner, models) == (FF, kit.models().resolve())
    assert len(records) == 2 * ((2 * 2 + 1) * len(kit.KINDS) + 2 * len(flow.COMPARE_LOADS_PF))
    assert {(item.netlist_class, item.load_pf, item.value_ns) for item in records if item.arc == "PAD-IN"} == {
        (name, 0.5, 1.5) for name in files}
    for arc in ("OUT-PAD", "enable"):
        assert {(item.netlist_class, item.load_pf, item.value_ns) for item in records if item.arc == arc} == {
            (name, load, value) for name in files for load, value in ((1.0, 2.0), (600.0, 30.0))}
    disabled = [item for item in records if item.arc == "disable"]
    assert sorted({item.load_pf for item in disabled}) == flow.COMPARE_LOADS_PF
    assert not (tmp_path / "reports").exists()


@pytest.mark.parametrize("text, reason", [
    (None, "not found"),
    ('{"corner": "ff:-40", "records": [', "is not JSON"),
    ("[]", "is not a JSON object"),
    ('{"records": []}', "names no corner"),
    ('{"corner": "ff:-40"}', "has no list of records"),
    ('{"corner": "ff:-40", "records": []}', "names no model library"),
    ('{"corner": "ff:-40", "records": [], "models": "/nokit/sky130.lib.spice"}', "not found"),
    ('{"corner": "ff:-40", "records": [], "models": "MODELS"}', "no measured records"),
    ('{"corner": "xx:25", "records": [], "models": "MODELS"}', "unknown process 'xx'"),
    ('{"corner": "ff:-40,tt:25", "records": [], "models": "MODELS"}', "is not one corner"),
    ('{"corner": "ff:-40", "models": "MODELS", "records": [{"netlist_class": "plain", "load_pf": 1.0, '
     '"slew_ns": 0.1, "kind": "cell_rise"}]}', "lacks value_ns"),
    ('{"corner": "ff:-40", "models": "MODELS", "records": [{"netlist_class": "plain", "load_pf": "heavy", '
     '"slew_ns": 0.1, "kind": "cell_rise", "value_ns": 2.0}]}', "load_pf is not a number"),
    ('{"corner": "ff:-40", "models": "MODELS", "records": [{"netlist_class": "plain", "load_pf": 1.0, '
     '"slew_ns": 0.1, "kind": "cell_rise", "value_ns": NaN}]}', "value_ns is not finite"),
])
def test_bad_record_fails_with_one_line(tmp_path, no_simulation, text, reason):
    path = tmp_path / "record.json"
    if text is not None:
        path.write_text(text.replace("MODELS", str(kit.models())))
    with pytest.raises(reference.ComparisonError) as error:
        flow.compare_record(path, tmp_path / "reports")
    message = str(error.value)
    assert str(path) in message and reason in message
    assert "\n" not in message
    assert not (tmp_path / "reports").exists()


def test_record_of_another_corner(tmp_path, no_simulation):
    path = tmp_path / "record.json"
    flow.write_compare_record(path, FF, {"extracted": "e", "plain": "p"}, kit_records(FF, {"extracted": 0.0}))
    with pytest.raises(reference.ComparisonError, match="of corner ff:-40, not tt:25"):
        flow.compare_record(path, tmp_path / "reports", corner=corners.Corner("tt", 25.0))
