import pytest

from knownpad import cli, corners, flow, kit, modelsets, reference
from test_compare_record import FF, kit_records

TT = modelsets.BASE


def rows_of(corner, errors):
    """Comparison rows of corner, each arc type off the kit by the listed errors in turn (extracted netlist)."""
    records = [item for item in kit_records(corner, {"extracted": 0.0}) if item.arc in errors]
    rows = reference.compare(records, corners.header_file(corner))
    counters = dict.fromkeys(errors, 0)
    shaped = []
    for row in rows:
        values = errors[row.arc]
        error = values[counters[row.arc] % len(values)]
        counters[row.arc] += 1
        shaped.append(reference.Row(**{**row.__dict__, "error_pct": error}))
    return shaped


def write(reports, corner, model_set, errors):
    reports.mkdir(parents=True, exist_ok=True)
    reference.write_csv(rows_of(corner, errors), modelsets.csv_path(reports, corner, model_set), model_set)


def study_files(reports, ff_combined, ff_older, tt_combined, tt_older, arc="OUT-PAD"):
    for corner, model_set, errors in ((FF, "combined", ff_combined), (FF, "ngspice", ff_older),
                                      (TT, "combined", tt_combined), (TT, "ngspice", tt_older)):
        write(reports, corner, model_set, {arc: errors})


# the rule by hand

def test_shift_by_hand():
    # the signed medians of the OUT to PAD runs written apart from the package
    verdict = modelsets.rule(15.2, 5.5, 7.5, 5.0, 5.9)
    assert verdict["shift_pct"] == pytest.approx((15.2 - 5.5) - (7.5 - 5.0))
    assert verdict["stands"] and verdict["bound_pct"] == pytest.approx(10.0 + 7.2)


@pytest.mark.parametrize("shift, bound", [(9.99, 19.99), (10.0, 20.0), (10.01, 20.0), (14.0, 20.0)])
def test_bound_is_capped_at_20(shift, bound):
    verdict = modelsets.rule(12.0 + shift, 12.0, 0.0, 0.0, 3.0)
    assert verdict["shift_pct"] == pytest.approx(shift)
    assert verdict["bound_pct"] == pytest.approx(bound)


@pytest.mark.parametrize("combined, older, expected", [(15.0, 20.0, 10.0), (-15.0, -20.0, 10.0),
                                                       (-15.0, -10.0, 15.0), (15.0, 10.0, 15.0)])
def test_shift_of_the_wrong_sign_keeps_10(combined, older, expected):
    # a shift against the offset cannot explain it, so the bound stays
    verdict = modelsets.rule(combined, older, 0.0, 0.0, 2.0)
    assert verdict["same_sign"] == (expected > 10.0)
    assert verdict["bound_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("older_median, expected", [(9.99, 15.0), (10.0, 15.0), (10.01, 10.0)])
def test_older_set_past_10_keeps_10(older_median, expected):
    verdict = modelsets.rule(15.0, 10.0, 0.0, 0.0, older_median)
    assert verdict["older_meets"] == (older_median <= 10.0)
    assert verdict["bound_pct"] == pytest.approx(expected)


def test_no_shift_keeps_10():
    assert modelsets.rule(12.0, 6.0, 8.0, 2.0, 6.0)["bound_pct"] == 10.0


# the study from the comparisons' CSV files

def test_study_from_small_comparisons(tmp_path):
    # medians by hand: ff combined +14, ff older +4 (absolute 5), tt combined +6, tt older +3, so s = 10 - 3
    study_files(tmp_path, [14.0, 13.0, 16.0], [4.0, -5.0, 6.0], [6.0, 5.0, 7.0], [3.0, 2.0, 9.0])
    verdict = modelsets.study(FF, tmp_path)["OUT-PAD"]
    assert verdict["signed_pct"][FF, "combined"] == pytest.approx(14.0)
    assert verdict["signed_pct"][FF, "ngspice"] == pytest.approx(4.0)
    assert verdict["median_pct"][FF, "ngspice"] == pytest.approx(5.0)
    assert verdict["shift_pct"] == pytest.approx(7.0)
    assert verdict["bound_pct"] == pytest.approx(17.0)
    assert modelsets.bounds(FF, tmp_path) == {"OUT-PAD": pytest.approx(17.0)}


def test_study_in_both_orders_of_the_sets(tmp_path):
    # the same medians with tt and ff swapped give the opposite shift, against the offset's sign
    study_files(tmp_path, [6.0, 5.0, 7.0], [3.0, 2.0, 9.0], [14.0, 13.0, 16.0], [4.0, -5.0, 6.0])
    verdict = modelsets.study(FF, tmp_path)["OUT-PAD"]
    assert verdict["shift_pct"] == pytest.approx(-7.0)
    assert not verdict["stands"] and verdict["bound_pct"] == 10.0


def test_tt_takes_10_without_a_study(tmp_path):
    assert modelsets.bounds(TT, tmp_path) == dict.fromkeys(reference.KIT_GROUPS, 10.0)


def test_missing_comparison_fails(tmp_path):
    study_files(tmp_path, [14.0], [4.0], [6.0], [3.0])
    modelsets.csv_path(tmp_path, TT, "ngspice").unlink()
    with pytest.raises(reference.ComparisonError, match="kit-comparison-tt-ngspice.csv not found"):
        modelsets.bounds(FF, tmp_path)


def test_arc_type_missing_on_one_set_fails(tmp_path):
    study_files(tmp_path, [14.0], [4.0], [6.0], [3.0])
    write(tmp_path, FF, "combined", {"OUT-PAD": [14.0], "enable": [2.0]})
    with pytest.raises(reference.ComparisonError, match="enable has no kit comparison at ff:-40 on ngspice"):
        modelsets.study(FF, tmp_path)


@pytest.mark.parametrize("old, new, reason", [
    (",combined\n", ",ngspice\n", "of model set 'ngspice', not combined"),
    ("_ff_ff_n40C_1v95_5v50.lib", "_tt_tt_025C_1v80_3v30.lib", "reads 'sky130_fd_io__top_gpiov2_tt_tt"),
    (",+14.0,", ",heavy,", "is not a number"),
    (",+14.0,", ",nan,", "is not finite"),
    ("OUT-PAD,", "OUT-IN,", "unknown arc 'OUT-IN'"),
    ("error_pct", "error", "not a kit comparison with a models column"),
])
def test_garbled_comparison_fails(tmp_path, old, new, reason):
    study_files(tmp_path, [14.0], [4.0], [6.0], [3.0])
    path = modelsets.csv_path(tmp_path, FF, "combined")
    text = path.read_text().replace(",14.0,", ",+14.0,")
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(reference.ComparisonError, match=reason):
        modelsets.study(FF, tmp_path)


# the bound in the kit judgement

@pytest.mark.parametrize("older, tt_combined, tt_older, within", [(4.0, 6.0, 3.0, True), (10.5, 0.0, 3.5, False)])
def test_kit_judgement_takes_the_study_bound(tmp_path, monkeypatch, older, tt_combined, tt_older, within):
    # the file misses the kit by 14.3 % at ff:-40; a shift of 7 points holds it only while the older set meets 10 %
    study_files(tmp_path, [14.0], [older], [tt_combined], [tt_older])
    records = [item for item in kit_records(FF, {"extracted": 14.0}) if item.arc == "OUT-PAD"]
    monkeypatch.setattr(flow, "liberty_compare_records", lambda path, arc: records)
    judged = flow.kit_judgement(FF, "unused.lib", ["OUT-PAD"], tmp_path)
    verdict = judged["arcs"]["OUT-PAD"]
    assert verdict["median_pct"] == pytest.approx(14.3, rel=1e-6)
    assert verdict["bound_pct"] == pytest.approx(17.0 if within else 10.0)
    assert verdict["within"] == within
    sentence = flow.kit_sentence(judged, "lib/x.lib", "left/x.lib")
    assert f"| OUT to PAD | 14.30 % | +7.00 points{'' if within else ', not taken'} | " in sentence


# the model library of a study and of a view

def test_older_set_is_the_kit_ngspice_library():
    path = modelsets.older_models()
    assert path.parts[-3:] == ("libs.tech", "ngspice", "sky130.lib.spice")
    assert corners.model_set(path) == "ngspice" and corners.model_set(kit.models()) == "combined"
    assert corners.model_file(path, "ff") == path.resolve()


def test_study_names_its_folder_and_reports():
    older = modelsets.older_models()
    assert flow.compare_folder("build", FF, older).name == "compare_ff_-40_ngspice"
    assert flow.compare_folder("build", FF).name == "compare_ff_-40"
    assert flow.comparison_name(FF, older) == "kit-comparison-ff-ngspice"
    assert flow.comparison_name(FF, kit.models()) == "kit-comparison-ff"
    assert flow.compare_run_name(FF, older.resolve()).endswith(f"--corner ff:-40 --models {older.resolve()}")


@pytest.mark.parametrize("text, reason", [
    (None, "not found"),
    ("* models\n.param x = 1\n", "no .lib sections"),
    (".lib tt\n.endl tt\n", "has no section ff"),
    (b"\xff\xfe\x00.lib ff\n", "is not text"),
])
def test_missing_or_garbled_model_file_fails(tmp_path, text, reason):
    path = tmp_path / "nokit.lib.spice"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(kit.KitError, match=reason):
        corners.model_file(path, "ff")


def test_compare_of_a_garbled_model_file_fails_before_any_run(tmp_path, capsys, no_simulation):
    path = tmp_path / "nokit.lib.spice"
    path.write_text(".lib tt\n.endl tt\n")
    status = cli.main(["compare", "--corner", "ff:-40", "--models", str(path), "--out", str(tmp_path / "build"),
                       "--reports", str(tmp_path / "reports")])
    assert status == 1
    assert "has no section ff" in capsys.readouterr().err
    assert not (tmp_path / "build").exists() and not (tmp_path / "reports").exists()


def test_liberty_refuses_the_older_set(tmp_path, capsys, no_simulation):
    status = cli.main(["liberty", "--corners", "ff:-40", "--models", str(modelsets.older_models()),
                       "--out", str(tmp_path / "build"), "--lib", str(tmp_path / "lib")])
    assert status == 1
    assert "views are made on" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
    assert flow.view_models(kit.models()) == kit.models().resolve()
    assert flow.view_models(None) == kit.models().resolve()


def test_study_of_the_older_set_is_reported_and_judged_by_nothing(tmp_path, no_simulation):
    # 30 % past the kit on every arc type, which would fail the views' own set at any bound
    path = tmp_path / "record.json"
    older = modelsets.older_models().resolve()
    flow.write_compare_record(path, FF, {"extracted": "e", "plain": "p"}, kit_records(FF, {"extracted": 30.0}),
                              models=older)
    rows = flow.compare_record(path, tmp_path / "reports")
    assert reference.medians(rows)["OUT-PAD"] == pytest.approx(30.3, rel=1e-6)
    assert sorted(item.name for item in (tmp_path / "reports").iterdir()) == [
        "kit-comparison-ff-ngspice.csv", "kit-comparison-ff-ngspice.md", "kit-comparison-ff-ngspice.png"]
    report = (tmp_path / "reports" / "kit-comparison-ff-ngspice.md").read_text()
    assert f"--corner ff:-40 --models {older} --from-record {path}` on the models of `{older}`" in report
    assert "no median below is judged" in report
    assert modelsets.read_errors(modelsets.csv_path(tmp_path / "reports", FF, "ngspice"), "ngspice",
                                 corners.header_file(FF).name)["OUT-PAD"]
