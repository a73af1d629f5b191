import math
import os
from pathlib import Path

import pytest

from knownpad import copycheck, corners
from knownpad.copycheck import CopyCheckError

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def figures(value):
    return dict.fromkeys(FIGURES, value)


# bound

@pytest.mark.parametrize("reduced", [1.00499, 0.99501])
def test_just_under_the_bound_passes(reduced):
    [row] = copycheck.compare({"cell_rise": 1.0}, {"cell_rise": reduced})
    assert row.difference_pct == pytest.approx((reduced - 1.0) * 100.0)


@pytest.mark.parametrize("reduced", [1.00501, 0.99499])
def test_just_past_the_bound_fails(reduced):
    with pytest.raises(CopyCheckError, match=r"cell_rise differs by [-+]0\.501 %"):
        copycheck.compare({"cell_rise": 1.0}, {"cell_rise": reduced})


@pytest.mark.parametrize("worst_at", [0, -1])
def test_worst_figure_is_named(worst_at):
    unreduced = figures(2.0)
    reduced = figures(2.0)
    reduced[FIGURES[1 if worst_at == 0 else 0]] = 2.02
    reduced[FIGURES[worst_at]] = 1.97
    with pytest.raises(CopyCheckError) as raised:
        copycheck.compare(unreduced, reduced)
    message = str(raised.value)
    assert message.startswith(f"{FIGURES[worst_at]} differs by -1.500 %")
    assert "unreduced 2, reduced 1.97" in message
    assert "2 figures are past it" in message


def test_missing_figure_fails():
    reduced = figures(1.0)
    del reduced["fall_transition"]
    with pytest.raises(CopyCheckError, match="fall_transition is missing from the reduced copy"):
        copycheck.compare(figures(1.0), reduced)


def test_not_a_number_fails():
    reduced = figures(1.0)
    reduced["cell_fall"] = math.nan
    with pytest.raises(CopyCheckError, match="cell_fall is nan on the reduced copy"):
        copycheck.compare(figures(1.0), reduced)


# both copies in ngspice

@pytest.fixture(scope="module")
def real_copies(tmp_path_factory):
    corner = corners.parse_corners("tt:25")[0]
    values, _ = copycheck.simulate(corner, ROOT / "build", os.cpu_count() or 1, tmp_path_factory.mktemp("copycheck"))
    return values


def test_real_copies_agree_within_bound(real_copies):
    table = copycheck.rows(real_copies["unreduced"], real_copies["extracted"])
    assert len(table) == len(FIGURES) + len(copycheck.BIAS_SHARES)
    for row in table:
        assert abs(row.difference_pct) <= copycheck.BOUND_PCT, \
            f"{row.figure}: unreduced {row.unreduced:.6g}, reduced {row.reduced:.6g}, {row.difference_pct:+.3f} %"
