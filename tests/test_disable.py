from pathlib import Path

import pytest

from knownpad import kit, oe_n, tables
from test_library import LIBRARY, committed
from test_resimulate import within

ROOT = Path(__file__).resolve().parents[1]

# by corner, the OE_N slews at which the disable tables are simulated again in the corner's own session: one
# in the first and one in the last interval of the grid, neither of them simulated by the characterisation,
# and one grid point. A corner whose file leaves the disable out has none, and its row stands in
# signoff/pending
DISABLE_SLEWS = {
    "tt:25": (0.1, 0.4, 1.2),
    "ss:125": (0.1, 0.4, 1.2),
    "ff:-40": (0.1, 0.4, 1.2),
}


def curve(corner, kind):
    return kit.kit_curve(committed(corner), "PAD", "OE_N", "", kind, "three_state_disable")


def holds_disable(corner):
    try:
        curve(corner, "cell_rise")
    except kit.KitError:
        return False
    return True


@pytest.mark.parametrize("corner", LIBRARY)
def test_every_disable_of_the_library_is_simulated_again_or_listed(corner):
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = any(row.startswith(f"arc:OE_N-PAD:disable/{corner.split(':')[0]} ") for row in rows)
    if holds_disable(corner):
        assert corner in DISABLE_SLEWS and not listed
    else:
        assert corner not in DISABLE_SLEWS and listed


@pytest.mark.parametrize("corner", list(DISABLE_SLEWS))
def test_slews_are_off_the_grid_but_one(corner):
    grid = [float(value) for value in curve(corner, "cell_rise").index_1]
    held = [slew for slew in DISABLE_SLEWS[corner] if any(abs(slew - value) < 1e-9 for value in grid)]
    assert len(held) == 1, f"{corner}: {held} of {DISABLE_SLEWS[corner]} lie on the grid {grid}"
    assert any(grid[0] < slew < grid[1] for slew in DISABLE_SLEWS[corner])
    assert any(grid[-2] < slew < grid[-1] for slew in DISABLE_SLEWS[corner])


@pytest.mark.parametrize("kind", oe_n.DISABLE_KINDS)
@pytest.mark.parametrize("corner, slew", [(corner, slew) for corner, slews in DISABLE_SLEWS.items() for slew in slews])
def test_disable_table_agrees_with_ngspice(own_runs, kind, corner, slew):
    value = tables.interpolate_curve(curve(corner, kind), slew)
    simulated = own_runs[corner]["disable"][slew][kind]
    assert within(value, simulated), (f"{corner} three_state_disable {kind} at {slew} ns: table {value:.5f} ns, "
                                      f"ngspice {simulated:.5f} ns")
