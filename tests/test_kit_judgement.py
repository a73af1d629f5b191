import json
from pathlib import Path

import pytest

from knownpad import flow, kit, reference
from test_library import committed

ROOT = Path(__file__).resolve().parents[1]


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


def render(tmp_path, corner, scale, earlier=False, grid="full"):
    path = tmp_path / "record.json"
    if earlier:
        (tmp_path / "lib").mkdir()
        (tmp_path / "lib" / "knownpad__top_gpiov2_tt_25.lib").write_text("an earlier file\n")
    path.write_text(json.dumps({**record_from(committed("tt:25"), corner, scale), "grid": grid}))
    lib, left_out = tmp_path / "lib", tmp_path / "left_out"
    written = flow.render_record(path, lib, tmp_path / "reports", ROOT / "signoff" / "knownpad.toml", ROOT / "build",
                                 left_out)
    return written, lib, left_out


def test_tables_within_the_kit_median_join_the_library(tmp_path):
    written, lib, left_out = render(tmp_path, "tt:25", 1.0)
    assert written == lib / "knownpad__top_gpiov2_tt_25.lib"
    assert written.is_file() and not any(left_out.iterdir())


@pytest.mark.parametrize("scale, earlier", [(1.25, False), (0.8, True)])
def test_tables_past_the_kit_median_are_left_out(tmp_path, scale, earlier):
    with pytest.raises(reference.ComparisonError, match=r"tt:25: median error against the kit is .* above 10 %"):
        render(tmp_path, "tt:25", scale, earlier)
    assert not (tmp_path / "lib" / "knownpad__top_gpiov2_tt_25.lib").exists()
    assert (tmp_path / "left_out" / "knownpad__top_gpiov2_tt_25.lib").is_file()


def test_sample_grid_is_written_unjudged(tmp_path):
    written, lib, _ = render(tmp_path, "tt:25", 1.25, grid="sample")
    assert written == lib / "knownpad__top_gpiov2_tt_25.lib"


def test_corner_without_kit_table_is_written_uncompared(tmp_path):
    written, lib, _ = render(tmp_path, "ss:125", 1.25)
    assert written == lib / "knownpad__top_gpiov2_ss_125.lib"


def test_committed_tt_is_within_the_kit_bound():
    judged = flow.kit_judgement(flow.corners.parse_corners("tt:25")[0], committed("tt:25"))
    assert judged["compared"] and judged["within"]
    assert 0 < judged["median_pct"] <= reference.BOUNDS_PCT["extracted"]


def test_kit_sentence_says_why_a_corner_is_not_compared():
    judged = flow.kit_judgement(flow.corners.parse_corners("ss:125")[0], committed("tt:25"))
    sentence = flow.kit_sentence(judged, Path("lib/x.lib"))
    assert "not compared" in sentence and "100 C" in sentence and "125 C" in sentence
