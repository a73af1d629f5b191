from pathlib import Path

import pytest

from knownpad import ladder, moments
from knownpad.ladder import Ladder, LadderError

CASES = Path(__file__).parent / "cases"

# every n to 30 and every tenth to 200: the 400-node matrices of the longest ladders are the slow part
SECTIONS = list(range(1, 31)) + list(range(40, 201, 10))


def exact_moments(item, folder):
    deck = folder / f"{item.name}.spice"
    deck.write_text(item.deck())
    return moments.exact(moments.read_net(deck, item.name))


# closed forms against the matrices

@pytest.mark.parametrize("drive", ladder.DRIVES)
def test_closed_forms_equal_exact_moments(drive, tmp_path):
    for n in SECTIONS:
        item = Ladder(n, drive)
        exact = exact_moments(item, tmp_path)
        closed = (item.y1(), item.y2(), item.y3())
        resistance = moments.effective_resistance(*exact.y[:2])
        assert exact.y == pytest.approx(closed, rel=1e-9, abs=0), item.name
        assert resistance == pytest.approx(item.effective_resistance(), rel=1e-9, abs=0), item.name


# effective resistance and its limit

@pytest.mark.parametrize("drive, excess", [("one", 1 / (2 * 200 ** 2)), ("both", 2 / 200 ** 2)])
def test_effective_resistance_over_limit(drive, excess):
    item = Ladder(200, drive)
    assert item.effective_resistance() / item.limit() == pytest.approx(1 + excess, rel=1e-14)


@pytest.mark.parametrize("drive, limit", [("one", 400.0), ("both", 100.0)])
def test_limit_of_hand_gate(drive, limit):
    assert Ladder(200, drive, resistance=1200.0).limit() == pytest.approx(limit, rel=1e-14)
    assert ladder.distributed_resistance(1200.0, drive) == pytest.approx(limit, rel=1e-14)


# gate resistance

def test_gate_resistance_of_hand_values():
    # 48 x 5 / (2 x 0.5)
    assert ladder.gate_resistance(48.0, 5.0, 2, 0.5) == pytest.approx(240.0, rel=1e-14)


@pytest.mark.parametrize("arguments", [(0, 5.0, 2, 0.5), (48.0, 0, 2, 0.5), (48.0, 5.0, 0, 0.5), (48.0, 5.0, 2, 0)])
def test_gate_resistance_of_zero_fails(arguments):
    with pytest.raises(LadderError, match="above zero"):
        ladder.gate_resistance(*arguments)


# committed decks

@pytest.mark.parametrize("item", ladder.fixed_list(), ids=lambda item: item.name)
def test_committed_deck_equals_rendered(item):
    assert (CASES / f"{item.name}.spice").read_text() == item.deck()


def test_committed_decks_name_writer_first():
    firsts = {item.name: (CASES / f"{item.name}.spice").read_text().splitlines()[0] for item in ladder.fixed_list()}
    assert [name for name, first in firsts.items() if "knownpad.ladder" not in first] == []


# bad ladders

@pytest.mark.parametrize("sections, drive, reason", [
    (5, "far", "one or both"),
    (0, "one", "one section or more"),
    (1.5, "both", "one section or more"),
])
def test_bad_ladder_fails(sections, drive, reason):
    with pytest.raises(LadderError, match=reason):
        Ladder(sections, drive)


def test_bad_drive_of_limit_fails():
    with pytest.raises(LadderError, match="one or both"):
        ladder.distributed_resistance(1200.0, "far")
