from pathlib import Path

import pytest

from knownpad import kit, tables
from test_resimulate import within

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lib" / "knownpad__top_gpiov2_tt_25.lib"
CORNER = "tt:25"

# a committed OUT to PAD grid point of middle load, as table slew and outside load; the
# predriver-length fault is caught here, on the falling edge that its device drives
POINT = (0.02, 5.0)
KINDS = ("cell_fall", "fall_transition")


@pytest.mark.parametrize("kind", KINDS)
def test_committed_point_agrees_with_ngspice(own_runs, kind):
    slew, outside = POINT
    table = kit.kit_table(COMMITTED, "PAD", "OUT", "", kind)
    pad = kit.read_header(COMMITTED).pins["PAD"].capacitance
    value = tables.interpolate(table, slew, outside + pad)
    simulated = own_runs[CORNER]["points"][POINT][kind]
    assert within(value, simulated), (f"OUT to PAD {kind} at {slew} ns and {outside} pF outside, table {value:.5f} ns "
                                      f"and ngspice {simulated:.5f} ns: misses ngspice by more than 5 % or 2 ps")
