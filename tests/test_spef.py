from pathlib import Path

import pytest

from knownpad import moments, spef
from knownpad.moments import Net
from knownpad.spef import SpefError

TWO_SECTIONS = Path(__file__).parent / "cases" / "two_sections.spice"

RISE_LINE = "Pi model C2=0.03846154 Rpi=0.67600000 C1=0.96153849, Ceff=0.08999793"


def reduce(net, folder):
    return spef.sta_reduction(folder, *spef.write(net, folder))


def elements(model):
    return [model.c_near, model.r_pi, model.c_far]


def split_net(name, coupling):
    """Two 500 ohm sections to sink s2, with 0.5 pF to ground at s1 and s2 and the given caps besides."""
    return Net(name, "a", ["s2"], [("a", "s1", 500.0), ("s1", "s2", 500.0)],
               [("s1", "0", 0.5e-12), ("s2", "0", 0.5e-12)] + coupling)


def test_two_sections_match_exact_moments(tmp_path):
    net = moments.read_net(TWO_SECTIONS, "two")
    found = reduce(net, tmp_path)

    assert elements(found) == pytest.approx(elements(moments.pi_model(*moments.exact(net).y)), rel=1e-4)
    assert elements(found) == pytest.approx([0.0384615e-12, 676.0, 0.961538e-12], rel=1e-4)


def test_two_node_capacitor_is_grounded_at_both_ends(tmp_path):
    net = split_net("split", [("s1", "s2", 0.2e-12)])
    found = reduce(net, tmp_path)

    assert "\n3 split:1 snk1:A 0.2\n" in (tmp_path / "split.spef").read_text()
    grounded = split_net("split", [("s1", "0", 0.2e-12), ("s2", "0", 0.2e-12)])
    assert elements(found) == pytest.approx(elements(moments.pi_model(*moments.exact(grounded).y)), rel=1e-4)


def test_escaped_net_name_is_found(tmp_path):
    found = reduce(split_net("bus[3].x/y", []), tmp_path)

    assert "*D_NET bus\\[3\\]\\.x\\/y " in (tmp_path / "bus_3__x_y.spef").read_text()
    assert elements(found) == pytest.approx(elements(reduce(split_net("plain", []), tmp_path / "plain")), rel=1e-6)


@pytest.mark.parametrize("old, new", [("*END\n", ""), ("drv:Z snk1:A 0.5\n", "drv:Z snk1:A 0.5x\n")])
def test_garbled_spef_raises(tmp_path, old, new):
    paths = spef.write(moments.read_net(TWO_SECTIONS, "two"), tmp_path)
    paths[0].write_text(paths[0].read_text().replace(old, new))

    with pytest.raises(SpefError, match="sta.log"):
        spef.sta_reduction(tmp_path, *paths)


def test_missing_pi_model_line_raises():
    with pytest.raises(SpefError, match="0 Pi model lines"):
        spef.parse_report("A ^ -> Z ^\nDelay = 0.1\n", "sta.log")


def test_rise_and_fall_disagree_raises():
    with pytest.raises(SpefError, match="disagree"):
        spef.parse_report(f"{RISE_LINE}\n{RISE_LINE.replace('C1=0.96', 'C1=0.95')}\n", "sta.log")


def test_missing_sta_raises(tmp_path, monkeypatch):
    paths = spef.write(moments.read_net(TWO_SECTIONS, "two"), tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(SpefError, match="not on PATH"):
        spef.sta_reduction(tmp_path, *paths)
