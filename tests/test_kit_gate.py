from pathlib import Path

import pytest

from knownpad import bench, corners, flow, kit, reference

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lib" / "knownpad__top_gpiov2_tt_25.lib"


def committed_rows():
    corner = corners.parse_corners("tt:25")[0]
    records = reference.liberty_records(COMMITTED, flow.COMPARE_SLEW_NS, flow.COMPARE_LOADS_PF)
    return reference.compare(records, corners.header_file(corner), bench.MODE_WHEN)


def test_committed_tt_liberty_within_kit_bound():
    rows = committed_rows()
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
