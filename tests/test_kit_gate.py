import pytest

from knownpad import bench, corners, flow, kit, reference
from test_library import LIBRARY, committed

COMMITTED = committed("tt:25")


@pytest.mark.parametrize("text", LIBRARY)
def test_committed_liberty_within_kit_bound_at_every_comparable_corner(text):
    corner = corners.parse_corners(text)[0]
    comparable, reason = corners.comparable(corner)
    if not comparable:
        # ss:125 has no kit table at its temperature, which its Liberty report states
        assert corner.process == "ss" and "125 C" in reason
        return
    records = reference.liberty_records(committed(text), flow.COMPARE_SLEW_NS, flow.COMPARE_LOADS_PF)
    rows = reference.compare(records, corners.header_file(corner), bench.MODE_WHEN)
    assert len(rows) == 4 * len(flow.COMPARE_LOADS_PF)
    median = reference.gate(rows, reference.BOUNDS_PCT["extracted"])
    assert 0 < median <= reference.BOUNDS_PCT["extracted"]


def test_committed_liberty_read_at_outside_load_plus_its_pad_capacitance(tmp_path):
    pad = kit.read_header(COMMITTED).pins["PAD"].capacitance
    table = kit.kit_table(COMMITTED, "PAD", "OUT", "", "cell_rise")
    first = reference.liberty_records(COMMITTED, table.index_1[0], [table.index_2[0] - pad])
    rise = [record for record in first if record.kind == "cell_rise"]
    assert rise[0].value_ns == pytest.approx(table.values[0, 0], rel=1e-9)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(kit.KitError):
        reference.liberty_records(tmp_path / "none.lib", 0.1, [1.0])
