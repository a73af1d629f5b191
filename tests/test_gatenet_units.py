import math

import numpy
import pytest

from knownpad import gatenet
from knownpad.gatenet import GateNetError

NET = gatenet.GateNet("pd_h3", "PD_H[3]", gatenet.NFET, "xopath_q0_pd_h[3]")
FINGER = "sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=0.6"

EXTRACTION = """* flat extraction
.subckt top A B
R0 A.n1 A.n2 12.5
C1 A.n1 sub# 1.5f
C2 A.n2 B.n1 -0
C3 A.n1 B.n1 0 $ **FLOATING
C4 A.n2 B.n1 0.25f $ **FLOATING
X0 d A.t1 s b {finger}
.ends
.end
""".format(finger=FINGER)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def mos(name, gate, w=5.0, l=0.6, drain="VSS", bulk="VSS", model=gatenet.NFET):
    return gatenet.Device(name, model, [drain, gate, "VSS", bulk], {"w": w, "l": l})


def poly(name, first, second):
    return gatenet.Device(name, gatenet.POLY_RESISTOR, [first, second], {"w": 0.33, "l": 4.0})


def wiring():
    return [("PD_H3", "PD_H3.n1", 10.0), ("PD_H3.n1", "PD_H3.t1", 20.0), ("PD_H3.n1", "PD_H3.t2", 30.0),
            ("PD_H3.t2", "PD_H3.t3", 5.0)]


def devices():
    return [mos("X1", "PD_H3.t1"), mos("X2", "PD_H3.t2"), mos("X3", "PD_H3.t3", w=1.0, l=0.5)]


# Magic's unit here is 0.005 um, and the label sits on the labelled node
SUBSTRATE = "VSUBS"
LABEL_UM = (4.0, 2.0)
PLACES = {"PD_H3": (800, 400), "PD_H3.n1": (600, 400), "PD_H3.t1": (100, 0), "PD_H3.t2": (50, 0), "PD_H3.t3": (0, 0)}


def model(resistors=None, capacitors=(), parts=None, places=PLACES, pin_um=LABEL_UM, shares=None):
    extraction = gatenet.Extraction(wiring() if resistors is None else resistors, list(capacitors),
                                    devices() if parts is None else parts)
    return gatenet.net_model(extraction, places, NET, SUBSTRATE, LABEL_UM, pin_um, shares or {})


def sink_names(found):
    return {sink.name: sink.node for sink in found.sinks}


# read_extraction


def test_read_extraction_reads_elements(tmp_path):
    found = gatenet.read_extraction(write(tmp_path, "top.spice", EXTRACTION))

    assert found.resistors == [("A.n1", "A.n2", 12.5)]
    assert found.capacitors[0] == ("A.n1", "sub#", pytest.approx(1.5e-15))
    [device] = found.devices
    assert (device.name, device.model, device.nodes) == ("X0", gatenet.NFET, ["d", "A.t1", "s", "b"])
    assert device.params == {"ad": 1, "pd": 2, "as": 1, "ps": 2, "w": 5, "l": 0.6}


def test_read_extraction_drops_zero_capacitors(tmp_path):
    found = gatenet.read_extraction(write(tmp_path, "top.spice", EXTRACTION))

    assert [(first, second) for first, second, _ in found.capacitors] == [("A.n1", "sub#"), ("A.n2", "B.n1")]


def test_read_extraction_keeps_negative_capacitor(tmp_path):
    path = write(tmp_path, "top.spice", ".subckt top A B\nC5 A.n1 sub# -0.2f\nR0 A.n1 A.n2 12.5\n.ends\n")

    assert gatenet.read_extraction(path).capacitors == [("A.n1", "sub#", pytest.approx(-0.2e-15))]


def test_read_extraction_ignores_floating_note(tmp_path):
    path = write(tmp_path, "top.spice", ".subckt top A B\nC4 A.n2 B.n1 0.25f $ **FLOATING\n.ends\n")

    assert gatenet.read_extraction(path).capacitors == [("A.n2", "B.n1", pytest.approx(0.25e-15))]


@pytest.mark.parametrize("line, words", [
    ("D0 A.n1 B.n1 diode", "not a resistor, capacitor or device"),
    ("R0 A.n1 A.n2 -3", "not positive"),
    ("R0 A.n1 A.n2 0", "not positive"),
    ("R0 a b 1x2", "SPICE number"),
])
def test_read_extraction_rejects_line(tmp_path, line, words):
    path = write(tmp_path, "top.spice", f".subckt top A B\n{line}\n.ends\n")

    with pytest.raises(GateNetError, match=words):
        gatenet.read_extraction(path)


def test_read_extraction_needs_ends(tmp_path):
    path = write(tmp_path, "top.spice", ".subckt top A B\nR0 A.n1 A.n2 12.5\n")

    with pytest.raises(GateNetError, match="no complete subcircuit"):
        gatenet.read_extraction(path)


def test_read_extraction_missing_file(tmp_path):
    with pytest.raises(GateNetError, match="missing"):
        gatenet.read_extraction(tmp_path / "absent.spice")


# read_places


def test_read_places_gives_integer_places(tmp_path):
    path = write(tmp_path, "top.res.ext", 'killnode "A"\nrnode "A.t1" 0 0 120 -40 0\nrnode "A.n2" 0 1.5 7 8 0\n')

    assert gatenet.read_places(path) == {"A.t1": (120, -40), "A.n2": (7, 8)}


@pytest.mark.parametrize("line", ['rnode "A.t1" 0 0 120', 'rnode "A.t1" 0 0 120.5 -40 0'])
def test_read_places_rejects_line(tmp_path, line):
    with pytest.raises(GateNetError):
        gatenet.read_places(write(tmp_path, "top.res.ext", line + "\n"))


def test_read_places_missing_file(tmp_path):
    with pytest.raises(GateNetError, match="missing"):
        gatenet.read_places(tmp_path / "absent.res.ext")


# read_node_capacitance


def test_read_node_capacitance_in_farads(tmp_path):
    path = write(tmp_path, "top.res.ext", 'killnode "A"\nrnode "A.t1" 0 1500 120 -40 0\nrnode "A.n2" 0 0.25 7 8 0\n')

    assert gatenet.read_node_capacitance(path) == {"A.t1": pytest.approx(1.5e-15), "A.n2": pytest.approx(0.25e-18)}


@pytest.mark.parametrize("line, reason", [('rnode "A.t1" 0', "not an rnode line"),
                                          ('rnode "A.t1" 0 many 120 -40 0', "no capacitance")])
def test_read_node_capacitance_rejects_line(tmp_path, line, reason):
    with pytest.raises(GateNetError, match=reason):
        gatenet.read_node_capacitance(write(tmp_path, "top.res.ext", line + "\n"))


def test_read_node_capacitance_missing_file(tmp_path):
    with pytest.raises(GateNetError, match="missing"):
        gatenet.read_node_capacitance(tmp_path / "absent.res.ext")


# read_substrate


def test_read_substrate_reads_name(tmp_path):
    path = write(tmp_path, "top.ext", 'tech sky130A\nsubstrate "VSUBS" 0 0 -1\nnode "A" 10 0 0 0 li\n')

    assert gatenet.read_substrate(path) == "VSUBS"


@pytest.mark.parametrize("text, words", [
    ('tech sky130A\nnode "A" 10 0 0 0 li\n', "0 substrate"),
    ('substrate "VSUBS" 0 0 -1\nsubstrate "VSUB2" 0 0 -1\n', "2 substrate"),
])
def test_read_substrate_needs_one_line(tmp_path, text, words):
    with pytest.raises(GateNetError, match=words):
        gatenet.read_substrate(write(tmp_path, "top.ext", text))


def test_read_substrate_missing_file(tmp_path):
    with pytest.raises(GateNetError, match="missing"):
        gatenet.read_substrate(tmp_path / "absent.ext")


# net_model


def test_net_model_names_label_pin():
    found = model()

    assert found.resistors == [("pin", "n1", 10.0), ("n1", "f02", 20.0), ("n1", "f01", 30.0), ("f01", "g01", 5.0)]
    assert found.pin_distance_um == 0.0


def test_net_model_drives_node_nearest_pin():
    found = model(pin_um=(3.0, 2.1))

    assert found.resistors == [("lab", "pin", 10.0), ("pin", "f02", 20.0), ("pin", "f01", 30.0), ("f01", "g01", 5.0)]
    assert found.pin_distance_um == pytest.approx(0.1)


def test_net_model_rejects_drive_at_gate():
    with pytest.raises(GateNetError, match="is a gate"):
        model(pin_um=(0.0, 0.0))


@pytest.mark.parametrize("first, second, order", [
    ((100, 0), (50, 0), ["PD_H3.t2", "PD_H3.t1"]),
    ((50, 0), (100, 0), ["PD_H3.t1", "PD_H3.t2"]),
    ((50, 900), (60, -900), ["PD_H3.t1", "PD_H3.t2"]),
    ((50, 10), (50, -10), ["PD_H3.t2", "PD_H3.t1"]),
])
def test_net_model_names_fingers_by_place(first, second, order):
    found = model(places={**PLACES, "PD_H3.t1": first, "PD_H3.t2": second})

    assert sink_names(found) == {"f01": order[0], "f02": order[1], "g01": "PD_H3.t3"}


def test_net_model_joins_fingers_on_one_gate():
    found = model(parts=devices() + [mos("X4", "PD_H3.t1")])

    [sink] = [sink for sink in found.sinks if sink.node == "PD_H3.t1"]
    assert [device.name for device in sink.devices] == ["X1", "X4"]
    assert len(found.sinks) == 3
    assert len(found.fingers) == 3


def test_net_model_grounds_capacitors_to_other_nets():
    found = model(capacitors=[("B.n4", "PD_H3.n1", 1e-15), ("PD_H3.n1", SUBSTRATE, 1e-15), ("B.n4", "PD_H3", 2e-15),
                              ("B.n4", "C.n1", 4e-15)],
                  shares={"PD_H3": 1e-15})

    assert found.capacitors == [("n1", "0", 1e-15), ("n1", "0", 1e-15)]
    assert found.duplicate_f == 2e-15


def test_net_model_keeps_capacitor_within_net():
    found = model(capacitors=[("PD_H3.n1", "PD_H3.t3", 3e-15)])

    assert found.capacitors == [("n1", "g01", 3e-15)]
    assert found.duplicate_f == 0.0


# the labelled node's copy of 3 fF against 1 fF and 1.5 fF spread and the label's share of 0.5 fF
SPREAD = [("PD_H3.n1", SUBSTRATE, 1e-15), ("PD_H3.t1", SUBSTRATE, 1.5e-15), ("PD_H3", SUBSTRATE, 0.8e-15)]
SHARES = {"PD_H3": 0.5e-15}


def test_net_model_drops_duplicate_on_label():
    found = model(capacitors=[("PD_H3", "B.n4", 3e-15), *SPREAD], shares=SHARES)

    assert found.capacitors == [("n1", "0", 1e-15), ("f02", "0", 1.5e-15), ("pin", "0", 0.8e-15)]
    assert found.duplicate_f == 3e-15


@pytest.mark.parametrize("share", [1 + 0.99 * gatenet.DUPLICATE_AGREEMENT, 1 - 0.99 * gatenet.DUPLICATE_AGREEMENT])
def test_net_model_duplicate_within_agreement(share):
    found = model(capacitors=[("PD_H3", "B.n4", share * 3e-15), *SPREAD], shares=SHARES)

    assert found.duplicate_f == pytest.approx(share * 3e-15)


@pytest.mark.parametrize("share", [1 + 1.01 * gatenet.DUPLICATE_AGREEMENT, 1 - 1.01 * gatenet.DUPLICATE_AGREEMENT])
def test_net_model_duplicate_past_agreement(share):
    with pytest.raises(GateNetError, match="not a copy"):
        model(capacitors=[("PD_H3", "B.n4", share * 3e-15), *SPREAD], shares=SHARES)


def negative(share):
    return [("PD_H3", SUBSTRATE, 2e-15), ("PD_H3.t1", SUBSTRATE, -share * gatenet.NEGATIVE_SHARE * 2e-15)]


def test_net_model_leaves_out_negative_capacitor():
    found = model(capacitors=negative(0.99))

    assert found.capacitors == [("pin", "0", 2e-15)]


def test_net_model_negative_past_share():
    with pytest.raises(GateNetError, match="below zero"):
        model(capacitors=negative(1.01))


def test_net_model_rejects_resistor_off_net():
    with pytest.raises(GateNetError, match="off the net"):
        model(resistors=wiring() + [("PD_H3.n1", "VDD", 3.0)])


def test_net_model_rejects_bulk_on_net():
    with pytest.raises(GateNetError, match="bulk"):
        model(parts=devices() + [mos("X5", "G", bulk="PD_H3.n1")])


def test_net_model_needs_gate():
    with pytest.raises(GateNetError, match="no gate"):
        model(parts=[])


def test_net_model_needs_resistor():
    with pytest.raises(GateNetError, match="no resistor"):
        model(resistors=[])


def test_net_model_needs_sink_place():
    places = {node: place for node, place in PLACES.items() if node != "PD_H3.t3"}

    with pytest.raises(GateNetError, match="sink node PD_H3.t3 has no place"):
        model(places=places)


def test_net_model_poly_resistor_reaches_outside_node():
    found = model(resistors=wiring() + [("a_10_20#", "PD_H3.t3", 4.0)],
                  parts=devices() + [poly("XR1", "PD_H3.n1", "a_10_20#")])

    assert [(first, second, device.name) for first, second, device in found.poly] == [("n1", "m1", "XR1")]
    assert ("m1", "g01", 4.0) in found.resistors


def test_net_model_rejects_mos_on_poly_node():
    parts = devices() + [poly("XR1", "PD_H3.n1", "a_10_20#"), mos("X6", "G", drain="a_10_20#")]

    with pytest.raises(GateNetError, match="poly resistor of the net reaches"):
        model(parts=parts)


def test_net_model_poly_nodes_get_distinct_names():
    parts = devices() + [poly("XR1", "PD_H3.n1", "a_10_20#"), poly("XR2", "PD_H3.t3", "a_10_20#"),
                         poly("XR3", "PD_H3.n1", "a_30_40#")]
    found = model(parts=parts)

    outside = {second for _, second, _ in found.poly}
    assert len(outside) == 2


def test_net_model_names_drive_on_poly_node_pin():
    found = model(resistors=wiring() + [("a_10_20#", "PD_H3.t3", 4.0)],
                  parts=devices() + [poly("XR1", "PD_H3.n1", "a_10_20#")],
                  places={**PLACES, "a_10_20#": (0, -100)}, pin_um=(0.0, -0.5))

    assert "pin" in {node for first, second, _ in found.resistors for node in (first, second)}


# nearest_node

NODE_PLACES = {"PD_H3": (800, 400), "PD_H3.n1": (200, 0), "PD_H3.n2": (0, 200)}


def nearest(pin_um, nodes=("PD_H3.n1", "PD_H3.n2"), label_um=LABEL_UM, places=NODE_PLACES):
    return gatenet.nearest_node(list(nodes), places, "PD_H3", label_um, pin_um, NET)


@pytest.mark.parametrize("nodes", [("PD_H3.n1", "PD_H3.n2"), ("PD_H3.n2", "PD_H3.n1")])
@pytest.mark.parametrize("pin_um, node", [((0.9, 0.1), "PD_H3.n1"), ((0.1, 0.9), "PD_H3.n2")])
def test_nearest_node_picks_nearer(nodes, pin_um, node):
    found, distance = nearest(pin_um, nodes)

    assert found == node
    assert distance == pytest.approx(math.sqrt(0.02))


def test_nearest_node_unit_within_agreement():
    label_um = (4.0, 2.0 * (1 + 0.99 * gatenet.UNIT_AGREEMENT))

    assert nearest((0.9, 0.1), label_um=label_um)[0] == "PD_H3.n1"


def test_nearest_node_unit_past_agreement():
    label_um = (4.0, 2.0 * (1 + 1.01 * gatenet.UNIT_AGREEMENT))

    with pytest.raises(GateNetError, match="no one unit"):
        nearest((0.9, 0.1), label_um=label_um)


def test_nearest_node_within_reach():
    found, distance = nearest((1.0 + 0.99 * gatenet.PIN_REACH_UM, 0.0), nodes=["PD_H3.n1"])

    assert found == "PD_H3.n1"
    assert distance == pytest.approx(0.99 * gatenet.PIN_REACH_UM)


def test_nearest_node_past_reach():
    with pytest.raises(GateNetError, match="from the predriver pin"):
        nearest((1.0 + 1.01 * gatenet.PIN_REACH_UM, 0.0), nodes=["PD_H3.n1"])


def test_nearest_node_needs_label_place():
    places = {node: place for node, place in NODE_PLACES.items() if node != "PD_H3"}

    with pytest.raises(GateNetError, match="labelled node has no place"):
        nearest((0.9, 0.1), places=places)


# equivalent_resistance

SWING = 3.3
AMPS = 2e-3


def test_equivalent_resistance_rise():
    volts = numpy.linspace(0.0, SWING / 2, 11)

    found = gatenet.equivalent_resistance(volts, numpy.full(11, -AMPS), SWING, "rise")
    assert found == pytest.approx(0.75 * SWING / AMPS, rel=1e-9)


def test_equivalent_resistance_fall():
    volts = numpy.linspace(SWING, SWING / 2, 11)

    found = gatenet.equivalent_resistance(volts, numpy.full(11, AMPS), SWING, "fall")
    assert found == pytest.approx(0.75 * SWING / AMPS, rel=1e-9)


@pytest.mark.parametrize("volts, amps, sense", [
    ([0.0, 1.6], [AMPS, AMPS], "rise"),
    ([0.0, 0.9, 0.8, 1.6], [AMPS] * 4, "rise"),
    ([3.3, 2.5, 2.6, 1.7], [AMPS] * 4, "fall"),
    ([0.0, 0.8, 1.6], [0.5e-6] * 3, "rise"),
    ([0.0, 0.8, 1.6], [AMPS] * 3, "up"),
])
def test_equivalent_resistance_rejects(volts, amps, sense):
    with pytest.raises(GateNetError):
        gatenet.equivalent_resistance(volts, amps, SWING, sense)


# half_swing


def ramp(start_ns=5.0, slope=0.06, top=SWING, count=60):
    """A net resting at 0 V that rises at slope V/ns from start_ns, sampled every ns."""
    time = numpy.arange(count) * 1e-9
    volts = numpy.clip((numpy.arange(count) - start_ns) * slope, 0.0, top)
    return time, volts, numpy.arange(count) * 1e-6


def test_half_swing_interpolates_crossing():
    time, volts, amps = ramp()

    _, _, crossed, _ = gatenet.half_swing(time, volts, amps, SWING, "rise", 2e-9)
    assert abs(crossed - (5.0 + SWING / 2 / 0.06) * 1e-9) < 1e-15


def test_half_swing_starts_at_last_resting_sample():
    time, volts, amps = ramp()

    piece_volts, piece_amps, _, _ = gatenet.half_swing(time, volts, amps, SWING, "rise", 2e-9)
    # 0.06 V at 6 ns is still within 2 % of the swing, 0.12 V at 7 ns is not
    assert piece_volts[0] == pytest.approx(0.06)
    assert list(piece_amps) == pytest.approx(list(amps[6:33]))


def test_half_swing_falling_edge():
    time, volts, amps = ramp()

    _, _, crossed, _ = gatenet.half_swing(time, SWING - volts, amps, SWING, "fall", 2e-9)
    assert abs(crossed - (5.0 + SWING / 2 / 0.06) * 1e-9) < 1e-15


def test_half_swing_never_crosses():
    time, volts, amps = ramp(top=1.0)

    with pytest.raises(GateNetError, match="never crosses"):
        gatenet.half_swing(time, volts, amps, SWING, "rise", 2e-9)


def test_half_swing_already_past():
    time, volts, amps = ramp()

    with pytest.raises(GateNetError, match="already past"):
        gatenet.half_swing(time, volts, amps, SWING, "rise", 40e-9)


# capacitance

FREQUENCY = [gatenet.FREQUENCY_LOW_HZ, gatenet.FREQUENCY_HIGH_HZ]
FARADS = 2e-15


def currents(first, second):
    return [-2j * math.pi * hertz * farads for hertz, farads in zip(FREQUENCY, (first, second))]


def test_capacitance_from_imaginary_current():
    assert gatenet.capacitance(FREQUENCY, currents(FARADS, FARADS), "g") == pytest.approx(FARADS, rel=1e-12)


@pytest.mark.parametrize("share", [1 + 0.99 * gatenet.FREQUENCY_AGREEMENT, 1 - 0.99 * gatenet.FREQUENCY_AGREEMENT])
def test_capacitance_within_agreement(share):
    assert gatenet.capacitance(FREQUENCY, currents(FARADS, share * FARADS), "g") == pytest.approx(FARADS)


@pytest.mark.parametrize("share", [1 + 1.01 * gatenet.FREQUENCY_AGREEMENT, 1 - 1.01 * gatenet.FREQUENCY_AGREEMENT])
def test_capacitance_past_agreement(share):
    with pytest.raises(GateNetError, match="over a decade"):
        gatenet.capacitance(FREQUENCY, currents(FARADS, share * FARADS), "g")


def test_capacitance_rejects_zero():
    with pytest.raises(GateNetError, match="not positive"):
        gatenet.capacitance(FREQUENCY, [1e-3 + 0j, 1e-3 + 0j], "g")


def test_capacitance_needs_two_frequencies():
    with pytest.raises(GateNetError, match="not two"):
        gatenet.capacitance(FREQUENCY + [1e8], currents(FARADS, FARADS) + [1j], "g")


# resistance


def test_resistance_inside_phase_limit():
    current = complex(-0.01, 0.01 * 0.99 * gatenet.RESISTOR_PHASE_LIMIT)

    assert gatenet.resistance(current, "p") == pytest.approx(100.0)


def test_resistance_past_phase_limit():
    current = complex(-0.01, 0.01 * 1.01 * gatenet.RESISTOR_PHASE_LIMIT)

    with pytest.raises(GateNetError, match="not that of a resistor"):
        gatenet.resistance(current, "p")


# deck_sources


def test_deck_sources_reads_line(tmp_path):
    deck = write(tmp_path, "gpio_ext.spice", "* header\n* source_ohm pd_h3 rise=1200 fall=850\n.subckt pd_h3 pin\n")

    assert gatenet.deck_sources(deck, "PD_H3") == [1200.0, 850.0]


@pytest.mark.parametrize("text, words", [
    ("* source_ohm pd_h2 rise=1200 fall=850\n", "0 times"),
    ("* source_ohm pd_h3 rise=1200 fall=850\n* source_ohm PD_H3 rise=1 fall=2\n", "2 times"),
    ("* source_ohm pd_h3 rise=abc fall=850\n", "does not parse"),
    ("* source_ohm pd_h3 rise=1200 fall=0\n", "not a finite value above zero"),
    ("* source_ohm pd_h3 rise=-5 fall=850\n", "not a finite value above zero"),
    ("* source_ohm pd_h3 rise=inf fall=850\n", "not a finite value above zero"),
])
def test_deck_sources_rejects(tmp_path, text, words):
    with pytest.raises(GateNetError, match=words):
        gatenet.deck_sources(write(tmp_path, "gpio_ext.spice", text), "pd_h3")


def test_deck_sources_missing_deck(tmp_path):
    with pytest.raises(GateNetError, match="missing"):
        gatenet.deck_sources(tmp_path / "gpio_ext.spice", "pd_h3")


# copy_with_sensed_drains

PAD_NETLIST = """* pad
.subckt sky130_fd_io__top_gpiov2 A B
X1 xopath_q0_pd_h[3] G1 VSSIO VSSIO sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 PD xopath_q0_pd_h[3] VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
X3 VDDIO G2 xopath_q0_pd_h[3] VDDIO sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 A B sky130_fd_pr__res_generic_m1 w=1 l=1
.ends sky130_fd_io__top_gpiov2
"""


def test_copy_with_sensed_drains_moves_drains(tmp_path):
    target, moved = gatenet.copy_with_sensed_drains(write(tmp_path, "pad.spice", PAD_NETLIST),
                                                    tmp_path / "ported.spice", [NET])
    lines = target.read_text().splitlines()

    assert moved == {"pd_h3": 2}
    assert lines[2] == "+ xopath_q0_pd_h[3] xopath_q0_pd_h_3_drv"
    assert lines[3].split()[1] == "xopath_q0_pd_h_3_drv"
    assert lines[4] == "X2 PD xopath_q0_pd_h[3] VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6"
    assert lines[5].split()[3] == "xopath_q0_pd_h_3_drv"


def test_copy_with_sensed_drains_leaves_later_subcircuit(tmp_path):
    later = ".subckt other A\nX9 xopath_q0_pd_h[3] G VSSIO VSSIO sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends other\n"
    target, moved = gatenet.copy_with_sensed_drains(write(tmp_path, "pad.spice", PAD_NETLIST + later),
                                                    tmp_path / "ported.spice", [NET])

    assert moved == {"pd_h3": 2}
    assert target.read_text().splitlines()[-2] == later.splitlines()[1]


def test_copy_with_sensed_drains_needs_drain_on_net(tmp_path):
    text = PAD_NETLIST.replace("X1 xopath_q0_pd_h[3]", "X1 D1").replace("G2 xopath_q0_pd_h[3]", "G2 S3")

    with pytest.raises(GateNetError, match="drain or source"):
        gatenet.copy_with_sensed_drains(write(tmp_path, "pad.spice", text), tmp_path / "ported.spice", [NET])


@pytest.mark.parametrize("old, new, words", [
    (".subckt sky130_fd_io__top_gpiov2", ".subckt other", "0 subcircuits"),
    ("* pad", ".subckt sky130_fd_io__top_gpiov2 C\n.ends", "2 subcircuits"),
    (" w=1 l=1", "\n+ w=1 l=1", "continuation"),
])
def test_copy_with_sensed_drains_rejects(tmp_path, old, new, words):
    text = PAD_NETLIST.replace(old, new)

    with pytest.raises(GateNetError, match=words):
        gatenet.copy_with_sensed_drains(write(tmp_path, "pad.spice", text), tmp_path / "ported.spice", [NET])


# distributed_gate


@pytest.mark.parametrize("ends, share", [(1, 3), (2, 12)])
def test_distributed_gate_hand_value(ends, share):
    rg, effective = gatenet.distributed_gate(48.2, 5.0, 0.6, 38, ends)

    assert rg == pytest.approx(10.5702, abs=1e-4)
    assert effective == pytest.approx(rg / share)


@pytest.mark.parametrize("fingers, ends", [(0, 1), (38, 3)])
def test_distributed_gate_rejects(fingers, ends):
    with pytest.raises(GateNetError):
        gatenet.distributed_gate(48.2, 5.0, 0.6, fingers, ends)


# cut_layout and finger_ends


def pad_layout(path, label_pins=("PD_H[3]",), pins=("PD_H[3]",), top="top"):
    """A top cell holding a driver cell "drv" and a predriver cell "pre", each with its pin texts."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, texts, shift in (("drv", label_pins, (500, -400)), ("pre", pins, (-2000, 3000))):
        subcell = layout.create_cell(name)
        for k, text in enumerate(texts):
            subcell.shapes(layout.layer(69, 5)).insert(db.Text(text, db.Trans(1000 + k * 300, 2000)))
        subcell.shapes(layout.layer(69, 20)).insert(db.Box(0, 0, 3000, 3000))
        cell.insert(db.CellInstArray(subcell.cell_index(), db.Trans(*shift)))
    cell.shapes(layout.layer(69, 13)).insert(db.Box(0, 0, 100, 100))
    cell.shapes(layout.layer(68, 15)).insert(db.Box(0, 0, 200, 200))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("VDDIO", db.Trans(50, 50)))
    layout.write(str(path))
    return path


def cut(source, target):
    return gatenet.cut_layout(source, target, nets=[NET], top="top", label_cell="drv", pin_cell="pre")


def read_cut(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, info.layer, info.datatype, shape.text.x, shape.text.y))
    return layout, cell, found


def test_cut_layout_places_label_and_reads_pin(tmp_path):
    labels, pins, markers = cut(pad_layout(tmp_path / "pad.gds"), tmp_path / "cut.gds")

    assert labels == {"PD_H3": pytest.approx((1.5, 1.6))}
    assert pins == {"PD_H3": pytest.approx((-1.0, 5.0))}
    assert markers == 2
    assert read_cut(tmp_path / "cut.gds")[2] == [("PD_H3", 69, 5, 1500, 1600)]


def test_cut_layout_removes_markers(tmp_path):
    cut(pad_layout(tmp_path / "pad.gds"), tmp_path / "cut.gds")
    layout, cell, _ = read_cut(tmp_path / "cut.gds")

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in gatenet.TIE_MARKERS:
            assert cell.shapes(index).is_empty()
    assert not cell.shapes(layout.find_layer(69, 20)).is_empty()


@pytest.mark.parametrize("where, cell", [("label_pins", "drv"), ("pins", "pre")])
@pytest.mark.parametrize("texts, count", [((), 0), (("PD_H[3]", "PD_H[3]"), 2)])
def test_cut_layout_needs_one_pin(tmp_path, where, cell, texts, count):
    source = pad_layout(tmp_path / "pad.gds", **{where: texts})

    with pytest.raises(GateNetError, match=f"of {cell} is labelled {count} times"):
        cut(source, tmp_path / "cut.gds")


def test_cut_layout_missing_top(tmp_path):
    source = pad_layout(tmp_path / "pad.gds", top="other")

    with pytest.raises(GateNetError, match="no cell top"):
        cut(source, tmp_path / "cut.gds")


def driver_layout(path, contacts, name="drv", diff=True):
    """One gate 0.6 um long and 5 um wide, with a poly strip along y and licon past the gate's chosen ends."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*gatenet.POLY)).insert(db.Box(0, -1000, 600, 6000))
    if diff:
        cell.shapes(layout.layer(*gatenet.DIFF)).insert(db.Box(-1000, 0, 1600, 5000))
    licon = cell.shapes(layout.layer(*gatenet.LICON))
    for bottom in contacts:
        licon.insert(db.Box(215, bottom, 385, bottom + 170))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("contacts, ends", [((-600,), 1), ((5430,), 1), ((-600, 5430), 2)])
def test_finger_ends_counts_contacted_ends(tmp_path, contacts, ends):
    assert gatenet.finger_ends(driver_layout(tmp_path / "drv.gds", contacts), "drv") == {(0.6, 5.0): [ends]}


def test_finger_ends_needs_gate(tmp_path):
    with pytest.raises(GateNetError, match="no gate"):
        gatenet.finger_ends(driver_layout(tmp_path / "drv.gds", (-600,), diff=False), "drv")


def test_finger_ends_missing_cell(tmp_path):
    with pytest.raises(GateNetError, match="no cell"):
        gatenet.finger_ends(driver_layout(tmp_path / "drv.gds", (-600,)), "nodrv")
