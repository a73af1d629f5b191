from pathlib import Path

import pytest

from knownpad import characterised, netlist

CASE = Path(__file__).parent / "cases" / "parallel_fingers.spice"
M1 = ("sky130_fd_pr__res_generic_m1", "0.26", "10m")
M2 = ("sky130_fd_pr__res_generic_m2", "0.65", "10m")
LI = ("sky130_fd_pr__res_generic_l1", "0.23", "5m")

# largest resistance of each tie geometry of the case, as the build would measure it
OHMS = {M1: 0.0074, M2: 0.0026, LI: 0.263}


@pytest.fixture(scope="module")
def reduced():
    return characterised.reduce(CASE.read_text(), OHMS)


def devices(extraction):
    return {item.name: item for item in extraction.elements
            if item.kind == "X" and characterised.MOS_MODEL.match(item.model)}


def test_counts(reduced):
    _, counts = reduced
    assert (counts.mos_before, counts.mos_after, counts.largest_group) == (12, 8, 4)
    assert (counts.ties, counts.ties_shorted, counts.ties_between_ports, counts.ties_over_limit) == (5, 2, 2, 1)
    assert counts.nets_joined == 2
    assert counts.loops_removed == {"C": 1}


def test_swapped_fingers_and_a_finger_behind_a_tie_merge(reduced):
    extraction, _ = reduced
    merged = devices(extraction)["X1"]
    values = characterised.mos_values(merged)
    assert merged.nets == ["Y", "A", "n1", "VSS"]
    assert merged.parameters()["m"] == "4"

    # X2 and X11 are swapped, so their source side counts as drain side
    assert values["ad"] == pytest.approx((0.2 + 0.4 + 0.5 + 0.8) / 4)
    assert values["as"] == pytest.approx((0.1 + 0.3 + 0.6 + 0.7) / 4)
    assert values["pd"] == pytest.approx((1.0 + 1.6 + 2.0 + 3.2) / 4)
    assert values["ps"] == pytest.approx((0.8 + 1.2 + 2.4 + 2.8) / 4)
    assert not {"X2", "X3", "X11"} & set(devices(extraction))


def test_fingers_that_differ_stay_apart(reduced):
    extraction, _ = reduced
    found = devices(extraction)
    for name in ("X4", "X5", "X6", "X7", "X8", "X12"):
        assert "m" not in found[name].parameters(), name


def test_drain_on_source_net_merges(reduced):
    extraction, _ = reduced
    values = characterised.mos_values(devices(extraction)["X9"])
    assert devices(extraction)["X9"].parameters()["m"] == "2"
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == pytest.approx((0.2, 0.3, 1.1, 1.3))


def test_total_area_and_perimeter_are_kept(reduced):
    extraction, _ = reduced
    total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for item in devices(extraction).values():
        count = int(item.parameters().get("m", 1))
        values = characterised.mos_values(item)
        for key in total:
            total[key] += count * values[key]

    # hand sums over X1 to X12 of the case
    assert total["ad"] + total["as"] == pytest.approx(
        0.3 + 0.7 + 1.1 + 5 * 0.3 + 0.3 + 0.7 + 1.5 + 0.6)
    assert total["pd"] + total["ps"] == pytest.approx(
        1.8 + 2.8 + 4.4 + 5 * 1.8 + 2.0 + 2.8 + 6.0 + 2.8)


def test_ties_between_ports_and_over_the_limit_are_kept(reduced):
    extraction, _ = reduced
    ties = {item.name: item.nets for item in characterised.ties(extraction)}
    assert ties == {"R2": ["A", "B"], "R3": ["n4", "n5"], "R5": ["VDD", "VSS"]}
    nets = {net for item in extraction.elements for net in item.nets}
    assert not {"n3", "n6"} & nets


def test_limit_is_strict():
    just_under = characterised.reduce(CASE.read_text(), {**OHMS, LI: 0.0499})[1]
    at_limit = characterised.reduce(CASE.read_text(), {**OHMS, M1: 0.05})[1]
    assert just_under.ties_shorted == 3
    assert at_limit.ties_shorted == 1


def test_tie_without_resistance_fails():
    with pytest.raises(netlist.NetlistError, match="no resistance"):
        characterised.reduce(CASE.read_text(), {M1: 0.0074, M2: 0.0026})


def test_written_copy_reads_back(reduced):
    extraction, counts = reduced
    text = characterised.write(extraction, characterised.header(counts, CASE.name))
    assert text.startswith("* characterised copy, written by knownpad.characterised")
    assert "12 to 8" in text
    assert len(devices(characterised.parse(text))) == 8

    # a second pass finds nothing more to merge and keeps every value
    again, counts = characterised.reduce(text, OHMS)
    assert (counts.mos_before, counts.mos_after, counts.ties_shorted) == (8, 8, 0)
    assert {name: characterised.mos_values(item) for name, item in devices(again).items()} == \
        {name: characterised.mos_values(item) for name, item in devices(extraction).items()}


@pytest.mark.parametrize("line, word", [
    ("X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 w=0.5 l=0.15", "exactly"),
    ("X1 Y A n1 sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.8 w=0.5 l=0.15", "four terminals"),
    ("X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 ad=abc pd=1.0 as=0.1 ps=0.8 w=0.5 l=0.15", "not a SPICE number"),
    ("X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.8 w=0.5 l=0.15 VSS", "garbled"),
    ("R1 n1 n3 sky130_fd_pr__res_generic_m1 w=0.26", "exactly w and l"),
    ("L1 n1 n3 1n", "unexpected element"),
])
def test_garbled_line_fails(line, word):
    text = CASE.read_text().replace(".ends fingers", line + "\n.ends fingers")
    with pytest.raises(netlist.NetlistError, match=word):
        characterised.reduce(text, OHMS)


def test_spice_numbers():
    assert characterised.spice_number("10m") == pytest.approx(0.01)
    assert characterised.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert characterised.spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(netlist.NetlistError):
        characterised.spice_number("m10")


def test_tie_resistance_against_hand_calculation(tmp_path):
    # rsh x l / (w - 2 dw) of the combined models' metal1 at tt, with dw = 0.0195; ngspice takes
    # the temperature coefficients from 27 C, not from the model's tref of 30 C
    ohms = characterised.tie_resistances([M1], tmp_path, 1, corners="tt:25")
    hand = 0.124 * 0.01 / (0.26 - 0.039) * (1 + 3.179e-3 * (25 - 27) + 3.094e-7 * (25 - 27) ** 2)
    assert ohms[M1] == pytest.approx(hand, rel=1e-3)
