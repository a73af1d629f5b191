from pathlib import Path

import pytest

from knownpad import bench, corners, flow, kit, modelsets, reference
from test_library import LIBRARY, committed

COMMITTED = committed("tt:25")


ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"

# the pending key of an arc type that a corner's file leaves out
LEFT_OUT_KEYS = {"enable": "arc:OE_N-PAD:enable", "disable": "arc:OE_N-PAD:disable", "PAD-IN": "arc:PAD-IN"}


def held(library, arc):
    slew, load = flow.compare_points(arc)[0]
    try:
        reference.liberty_records(library, slew, [load], arc=arc)
    except kit.KitError:
        return False
    return True


def judged(text):
    """The arc types of a library corner that are compared with the kit: every one its file holds, where the
    kit has the corner."""
    corner = corners.parse_corners(text)[0]
    if not corners.comparable(corner)[0]:
        return []
    return [arc for arc in reference.KIT_GROUPS if held(committed(text), arc)]


def test_corners_without_a_kit_table_are_the_ones_expected():
    # ss:125 has no kit table at its temperature, which its Liberty report states
    uncompared = {text: corners.comparable(corners.parse_corners(text)[0])[1] for text in LIBRARY
                  if not corners.comparable(corners.parse_corners(text)[0])[0]}
    assert list(uncompared) == ["ss:125"] and "125 C" in uncompared["ss:125"]


@pytest.mark.parametrize("text, arc", [(text, arc) for text in LIBRARY for arc in judged(text)])
def test_committed_liberty_within_kit_bound_at_every_comparable_corner(text, arc):
    corner = corners.parse_corners(text)[0]
    records = flow.liberty_compare_records(committed(text), arc)
    rows = reference.compare(records, corners.header_file(corner))
    group = reference.KIT_GROUPS[arc]
    assert len(rows) == len(group.kinds) * len(flow.compare_points(arc))
    assert {row.when for row in rows} == {group.when}
    bound = modelsets.bounds(corner, ROOT / "reports")[arc]
    medians = reference.gate(rows, bounds={arc: bound})
    assert list(medians) == [arc]
    assert 0 < medians[arc] <= bound <= modelsets.CAP_PCT


def test_out_to_pad_is_judged_at_tt():
    assert "OUT-PAD" in judged("tt:25")


def test_pad_to_in_is_read_at_the_load_on_in_alone():
    table = kit.kit_table(COMMITTED, "IN", "PAD", "", "cell_fall")
    slew, load = float(table.index_1[-1]), float(table.index_2[-1])
    [record] = [item for item in reference.liberty_records(COMMITTED, slew, [load], arc="PAD-IN")
                if item.kind == "cell_fall"]
    assert record.value_ns == pytest.approx(table.values[-1, -1], rel=1e-9)


@pytest.mark.parametrize("text", LIBRARY)
def test_left_out_arcs_are_listed(text):
    assert held(committed(text), "OUT-PAD")
    rows = PENDING.read_text().splitlines()
    process = text.split(":")[0]
    for arc, key in LEFT_OUT_KEYS.items():
        listed = any(row.startswith(f"{key}/{process} ") for row in rows)
        assert listed != held(committed(text), arc), f"{arc} at {text}: held and listed must differ"


def test_committed_liberty_read_at_outside_load_plus_its_pad_capacitance(tmp_path):
    pad = kit.read_header(COMMITTED).pins["PAD"].capacitance
    table = kit.kit_table(COMMITTED, "PAD", "OUT", "", "cell_rise")
    first = reference.liberty_records(COMMITTED, table.index_1[0], [table.index_2[0] - pad])
    rise = [record for record in first if record.kind == "cell_rise"]
    assert rise[0].value_ns == pytest.approx(table.values[0, 0], rel=1e-9)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(kit.KitError):
        reference.liberty_records(tmp_path / "none.lib", 0.1, [1.0])
