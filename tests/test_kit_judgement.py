import json
import re
from pathlib import Path

import pytest

from knownpad import corners, flow, kit, reference
from test_library import committed

ROOT = Path(__file__).resolve().parents[1]
TT = corners.Corner("tt", 25.0)


def record_from(library, corner, scale=1.0):
    """A run record whose grid holds the committed tt tables, each value times scale."""
    pins = kit.read_header(library).pins
    pad = pins["PAD"].capacitance
    tables = {kind: kit.kit_table(library, "PAD", "OUT", "", kind) for kind in kit.KINDS}
    first = tables["cell_rise"]
    loads = [round(index - pad, 9) for index in first.index_2]
    points = []
    for row, slew in enumerate(first.index_1):
        for column, load in enumerate(loads):
            points.append({"slew_ns": float(slew), "load_pf": load,
                           **{kind: float(table.values[row, column]) * scale for kind, table in tables.items()}})
    capacitances = {name: {"capacitance_pf": pin.capacitance} for name, pin in pins.items()
                    if pin.capacitance is not None}
    return {"corner": corner, "grid": "full", "netlist": str(ROOT / "build" / "netlist" / "x.spice"),
            "slews": [float(value) for value in first.index_1], "loads": loads, "capacitance_pf": capacitances,
            "grid_points": points, "probes": []}


def oe_n_section(record, arc, scale):
    """An enable or disable section on the record's slews, from the kit's tt tables times scale. The kit has
    no point at zero outside load, so the disable is read at the grid's first load."""
    group = reference.KIT_GROUPS[arc]
    _, read = reference.kit_reader(corners.header_file(TT), group)
    loads = record["loads"] if arc == "enable" else [0.0]
    points = [{"slew_ns": slew, "load_pf": load,
               **{kind: read(kind, slew, load or record["loads"][0]) * scale for kind in group.kinds}}
              for slew in record["slews"] for load in loads]
    return {"slews": record["slews"], "loads": loads, "grid_points": points, "probes": []}


def pad_in_section(scale, unseen_scale=1.0):
    """A PAD to IN section on the kit's tt axes, from the kit's tables times scale, with unseen points in every
    cell that the tables miss by unseen_scale."""
    group = reference.KIT_GROUPS["PAD-IN"]
    _, read = reference.kit_reader(corners.header_file(TT), group)
    first = kit.kit_table(corners.header_file(TT), "IN", "PAD", group.when, "cell_rise", timing_type="combinational")
    slews, loads = [float(value) for value in first.index_1], [float(value) for value in first.index_2]

    def entry(slew, load, factor):
        return {"slew_ns": slew, "load_pf": load, **{kind: read(kind, slew, load) * factor for kind in group.kinds}}

    return {"slews": slews, "loads": loads, "probes": [],
            "grid_points": [entry(slew, load, scale) for slew in slews for load in loads],
            "unseen": [entry(point.slew_ns, point.load_pf, scale * unseen_scale)
                       for point in flow.pad_in.unseen_points(slews, loads)]}


def render(tmp_path, corner, scale, earlier=False, grid="full", oe_n=None, pad_in=None):
    path = tmp_path / "record.json"
    if earlier:
        (tmp_path / "lib").mkdir()
        (tmp_path / "lib" / "knownpad__top_gpiov2_tt_25.lib").write_text("an earlier file\n")
    record = record_from(committed("tt:25"), corner, scale)
    for arc, arc_scale in (oe_n or {}).items():
        record[arc] = oe_n_section(record, arc, arc_scale)
    if pad_in:
        record["pad_in"] = pad_in_section(*pad_in)
    path.write_text(json.dumps({**record, "grid": grid}))
    lib, left_out = tmp_path / "lib", tmp_path / "left_out"
    written = flow.render_record(path, lib, tmp_path / "reports", ROOT / "signoff" / "knownpad.toml", ROOT / "build",
                                 left_out)
    return written, lib, left_out


def timing_types(path):
    return re.findall(r"timing_type : (\w+);", path.read_text())


def test_tables_within_the_kit_median_join_the_library(tmp_path):
    written, lib, left_out = render(tmp_path, "tt:25", 1.0)
    assert written == lib / "knownpad__top_gpiov2_tt_25.lib"
    assert written.is_file() and not any(left_out.iterdir())


def test_oe_n_arcs_within_the_kit_median_join_the_library(tmp_path):
    written, lib, left_out = render(tmp_path, "tt:25", 1.0, oe_n={"enable": 1.0, "disable": 1.0})
    assert written == lib / "knownpad__top_gpiov2_tt_25.lib"
    assert timing_types(written) == ["combinational", "three_state_enable", "three_state_disable"]
    assert not any(left_out.iterdir())


def test_oe_n_arc_past_the_kit_median_is_left_out_of_the_file(tmp_path):
    with pytest.raises(reference.ComparisonError) as error:
        render(tmp_path, "tt:25", 1.0, oe_n={"enable": 1.0, "disable": 0.8})
    message = str(error.value)
    assert re.search(r"disable: median error against the kit [\d.]+ % is above 10 %, so these arcs are left out of",
                     message)
    assert "OUT-PAD" not in message and " enable" not in message

    kept = tmp_path / "lib" / "knownpad__top_gpiov2_tt_25.lib"
    assert timing_types(kept) == ["combinational", "three_state_enable"]
    assert "oe_n_disable" not in kept.read_text()
    whole = tmp_path / "left_out" / "knownpad__top_gpiov2_tt_25.lib"
    assert timing_types(whole) == ["combinational", "three_state_enable", "three_state_disable"]


def test_pad_to_in_within_its_bounds_joins_the_library(tmp_path):
    written, lib, left_out = render(tmp_path, "tt:25", 1.0, pad_in=(1.0, 1.0))
    assert written == lib / "knownpad__top_gpiov2_tt_25.lib"
    assert timing_types(written) == ["combinational", "combinational"]
    text = written.read_text()
    assert re.search(r'pin \("IN"\) \{[^}]*max_capacitance : 1\.40443;[^}]*related_pin : "PAD";', text)
    assert not any(left_out.iterdir())


@pytest.mark.parametrize("scale, unseen, reason", [
    (0.8, 1.0, r"PAD-IN: median error against the kit [\d.]+ % is above 10 %, so these arcs are left out"),
    (1.0, 1.06, r"PAD-IN: its unseen points miss the tables by up to 1\.13 times the bound \(cell_rise\)"),
])
def test_pad_to_in_past_a_bound_is_left_out_of_the_file(tmp_path, scale, unseen, reason):
    with pytest.raises(reference.ComparisonError, match=reason) as error:
        render(tmp_path, "tt:25", 1.0, pad_in=(scale, unseen))
    assert "OUT-PAD" not in str(error.value)
    kept = tmp_path / "lib" / "knownpad__top_gpiov2_tt_25.lib"
    assert timing_types(kept) == ["combinational"] and "max_capacitance" not in kept.read_text()
    whole = tmp_path / "left_out" / "knownpad__top_gpiov2_tt_25.lib"
    assert timing_types(whole) == ["combinational", "combinational"]


@pytest.mark.parametrize("scale, earlier", [(1.25, False), (0.8, True)])
def test_tables_past_the_kit_median_are_left_out(tmp_path, scale, earlier):
    with pytest.raises(reference.ComparisonError,
                       match=r"tt:25: OUT-PAD: median error against the kit [\d.]+ % is above 10 %, so its Liberty"):
        render(tmp_path, "tt:25", scale, earlier, oe_n={"enable": 1.0, "disable": 1.0})
    assert not (tmp_path / "lib" / "knownpad__top_gpiov2_tt_25.lib").exists()
    whole = tmp_path / "left_out" / "knownpad__top_gpiov2_tt_25.lib"
    assert timing_types(whole) == ["combinational", "three_state_enable", "three_state_disable"]


def test_sample_grid_is_written_unjudged(tmp_path):
    written, lib, _ = render(tmp_path, "tt:25", 1.25, grid="sample")
    assert written == lib / "knownpad__top_gpiov2_tt_25.lib"


def test_corner_without_kit_table_is_written_uncompared(tmp_path):
    written, lib, _ = render(tmp_path, "ss:125", 1.25)
    assert written == lib / "knownpad__top_gpiov2_ss_125.lib"


def test_committed_tt_is_within_the_kit_bound(tmp_path):
    # tt:25 takes 10 % with no study, so an empty reports folder serves
    judged = flow.kit_judgement(TT, committed("tt:25"), reports=tmp_path)
    assert judged["compared"] and list(judged["arcs"]) == ["OUT-PAD"] and judged["study"] is None
    verdict = judged["arcs"]["OUT-PAD"]
    assert verdict["bound_pct"] == reference.BOUNDS_PCT["extracted"]
    assert verdict["within"] and 0 < verdict["median_pct"] <= reference.BOUNDS_PCT["extracted"]


def test_kit_sentence_says_why_a_corner_is_not_compared():
    judged = flow.kit_judgement(flow.corners.parse_corners("ss:125")[0], committed("tt:25"))
    sentence = flow.kit_sentence(judged, Path("lib/x.lib"))
    assert "not compared" in sentence and "100 C" in sentence and "125 C" in sentence


def test_kit_sentence_gives_each_arc_median():
    judged = {"compared": True, "header": "kit.lib", "study": None,
              "arcs": {"OUT-PAD": {"median_pct": 7.331, "bound_pct": 10.0, "within": True},
                       "enable": {"median_pct": 0.062, "bound_pct": 10.0, "within": True},
                       "disable": {"median_pct": 21.5, "bound_pct": 10.0, "within": False}}}
    sentence = flow.kit_sentence(judged, Path("lib/x.lib"), Path("left/x.lib"))
    assert "bounded by 10 %." in sentence
    assert "| OUT to PAD | 7.33 % | none at tt:25 | 10 % | yes |" in sentence
    assert "| OE_N to PAD, three_state_enable | 0.06 % | none at tt:25 | 10 % | yes |" in sentence
    assert "| OE_N to PAD, three_state_disable | 21.50 % | none at tt:25 | 10 % | no |" in sentence
    assert sentence.endswith("OE_N to PAD, three_state_disable is left out of lib/x.lib, and the file with every "
                             "arc is written to left/x.lib.")
