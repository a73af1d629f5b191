import numpy
import pytest

from knownpad import offset


def ramp(time, start, end, low, high):
    return numpy.interp(time, [start, end], [low, high])


def test_edge_parts_against_hand_calculation():
    time = numpy.linspace(0.0, 10.0, 1001)
    vin = ramp(time, 1.0, 1.1, 0.0, 1.8)
    gates = {"late": ramp(time, 1.9, 2.9, 3.3, 0.0), "first": ramp(time, 1.5, 2.5, 3.3, 0.0),
             "still": numpy.full_like(time, 3.3)}
    parts = offset.edge_parts(time, vin, gates, 0.9, 1.65, "rise", "fall", 3.0, 0.5)

    # the input crosses 0.9 V at 1.05 ns and the first gate 1.65 V at 2.0 ns
    assert parts["first_gate"] == "first"
    assert parts["predriver_ns"] == pytest.approx(0.95, abs=1e-9)
    assert parts["stage_ns"] == pytest.approx(2.05, abs=1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_first_gate_is_taken_in_either_order(order):
    time = numpy.linspace(0.0, 10.0, 1001)
    vin = ramp(time, 1.0, 1.1, 0.0, 1.8)
    waves = {"a": ramp(time, 1.5, 2.5, 0.0, 3.3), "b": ramp(time, 1.7, 2.7, 0.0, 3.3)}
    parts = offset.edge_parts(time, vin, {name: waves[name] for name in order}, 0.9, 1.65, "rise", "rise", 3.0, 0.5)
    assert parts["first_gate"] == "a"


@pytest.mark.parametrize("delay", [0.95, 0.5])
def test_gate_crossing_past_the_delay_fails(delay):
    time = numpy.linspace(0.0, 10.0, 1001)
    vin = ramp(time, 1.0, 1.1, 0.0, 1.8)
    vgate = ramp(time, 1.5, 2.5, 0.0, 3.3)
    with pytest.raises(offset.OffsetError, match="outside the delay"):
        offset.edge_parts(time, vin, {"gate": vgate}, 0.9, 1.65, "rise", "rise", delay, 0.5)


def test_gate_that_never_crosses_fails():
    time = numpy.linspace(0.0, 10.0, 1001)
    vin = ramp(time, 1.0, 1.1, 0.0, 1.8)
    vgate = numpy.full_like(time, 3.3)
    with pytest.raises(offset.OffsetError, match="no gate"):
        offset.edge_parts(time, vin, {"gate": vgate}, 0.9, 1.65, "rise", "fall", 3.0, 0.5)


def test_kit_pad_case_moves_the_difference_out_of_each_load():
    cases = {case.name: case for case in offset.cases(1.048, 1.905)}
    moved = cases["ff_kit_pad"]
    assert moved.pad_pf == pytest.approx(0.857)
    assert moved.loads_pf == pytest.approx((5.0 - 0.857, 50.0 - 0.857))
    assert cases["ff_tt_models"].process == "tt" and cases["ff_tt_models"].corner == "ff:-40"
    assert cases["ff_rc_edge"].shape == "exp"


def test_ratio_refuses_a_zero_base():
    assert offset.ratio(1.0, 2.0) == 0.5
    with pytest.raises(offset.OffsetError):
        offset.ratio(1.0, 0.0)


def parts(delay, chain):
    return {edge: {"delay_ns": delay, "transition_ns": 1.0, "predriver_ns": chain, "stage_ns": delay - chain,
                   "first_gate": "gate"} for edge in ("rise", "fall")}


def test_findings_from_hand_made_runs():
    cases = offset.cases(1.0, 1.5)
    loads = offset.LOADS_PF
    measured = {
        "tt": {load: parts(4.0, 2.0) for load in loads},
        "ff": {load: parts(2.0, 1.0) for load in loads},
        "ff_tt_models": {load: parts(2.2, 1.1) for load in loads},
        "ff_rc_edge": {5.0: parts(2.02, 1.0)},
        "ff_kit_pad": {load: parts(2.0, 1.0) for load in (4.5, 49.5)},
    }
    lines = offset.findings({"cases": [(case, None, None, None) for case in cases], "measured": measured})
    assert "the predriver chain 0.50 to 0.50, the output stage 0.50 to 0.50" in lines[0]
    assert "by 10.0 to 10.0 %" in lines[1]
    assert "by 1.0 to 1.0 %" in lines[2]

    # the same delay against the kit at a smaller outside load is the error's whole change
    assert "0.5 pF" in lines[3]
