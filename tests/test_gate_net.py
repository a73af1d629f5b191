import os
from pathlib import Path

import pytest

from knownpad import bench, corners, flow, gatenet, kit, moments, raw, reduction

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / gatenet.DECK_NAME
PENDING = ROOT / "signoff" / "pending"
NAMES = [net.name for net in gatenet.NETS]

# the deck that make test rebuilds against the committed one; Magic numbers the terminal nodes and rounds the
# last digit of some capacitances differently from run to run, so the two are compared as networks
REBUILT = ROOT / "build" / "gatenet" / gatenet.DECK_NAME
REBUILT_AGREEMENT = 1e-4
# the charge of a slow ramp and the AC sweep's average must give one gate capacitance
CHARGE_AGREEMENT = 0.01
# the deck's wiring capacitance against the sign-off command's extraction without resistance
WIRING_AGREEMENT = 0.01
# the deck's load against the charge that the predriver gives the net in the whole pad; the gates' capacitance
# moves with their bias and with PAD through the fingers' drains during the edge, which the deck's swing
# average does not follow
LOAD_AGREEMENT = 0.25


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    found = gatenet.net_results(DECK, tmp_path_factory.mktemp("gatenet"), os.cpu_count() or 1)
    return {record["name"]: record for record in found}


def listed_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("reduce:gate_"):
            rows[words[0]] = words[1] if len(words) > 1 else ""
    return rows


def test_deck_names_its_generator():
    first = DECK.read_text().splitlines()[0]
    assert gatenet.GENERATOR in first and "do not edit" in first


def test_every_net_of_the_deck_reduced(records):
    assert sorted(records) == sorted(NAMES)
    assert all(record["error"] is None for record in records.values())


@pytest.mark.parametrize("net", gatenet.NETS, ids=NAMES)
def test_fingers_against_kit_schematic(net):
    spice = kit.kit_dir() / "libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
    assert gatenet.deck_fingers(DECK, net) == gatenet.schematic_fingers(spice, net)


@pytest.mark.parametrize("name", NAMES)
def test_wiring_capacitance_against_extraction_without_resistance(name):
    net = gatenet.find_net(name)
    copy = flow.paths(ROOT / "build")["extracted"]
    assert copy.is_file(), f"{copy} is missing; make netlists writes it"
    total = 0.0
    for line in copy.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and net.copy_net in words[1:3]:
            total += float(words[3])
    wiring, _ = gatenet.deck_capacitance(DECK, name)
    assert abs(wiring / total - 1) <= WIRING_AGREEMENT, (
        f"{name}: {wiring * 1e15:.5g} fF in the deck against {total * 1e15:.5g} fF in {copy.name}")


@pytest.mark.parametrize("name", NAMES)
def test_moments_against_exact(records, name):
    moment, value, expected, error = records[name]["worst_moment"]
    assert abs(error) <= moments.MOMENT_TOLERANCE, (
        f"{name}: {moment} of the AC fit is {value:.6g} against {expected:.6g} from the exact moments, "
        f"{100 * error:+.3g} %")


@pytest.mark.parametrize("name", NAMES)
def test_pi_elements_against_exact(records, name):
    element, value, expected, error = records[name]["worst_pi"]
    assert abs(error) <= reduction.PI_TOLERANCE, (
        f"{name}: {element} from the AC fit is {value:.6g} against {expected:.6g} from the exact moments, "
        f"{100 * error:+.3g} %")


@pytest.mark.parametrize("name", NAMES)
def test_every_sink_checked_through_each_source(records, name):
    record = records[name]
    assert sorted(record["delays"]) == ["fall", "probe", "rise"]
    for delays in record["delays"].values():
        assert sorted(delay.sink for delay in delays) == sorted(record["net"].sinks)


def test_misses_are_the_listed_rows(records):
    missed = dict(gatenet.net_misses(records.values()))
    listed = listed_rows()
    unlisted = {key: reason for key, reason in missed.items() if key not in listed}
    passing = sorted(key for key in listed if key not in missed)
    assert not unlisted, f"checks that miss and are not in signoff/pending: {unlisted}"
    assert not passing, f"rows of signoff/pending under which nothing misses: {passing}"


def test_finger_gate_against_charge_of_a_slow_ramp(tmp_path):
    corner = corners.parse_corners("tt:25")[0]
    kind = gatenet.GateKind(gatenet.NFET, gatenet.FINGER_W_UM, gatenet.FINGER_L_UM)
    loads, _ = gatenet.gate_loads([kind], [], corner, 3.3, tmp_path / "ac")
    charge = gatenet.gate_charge(kind, corner, 3.3, tmp_path / "tran")
    assert abs(loads[kind] / charge - 1) <= CHARGE_AGREEMENT, (
        f"{loads[kind] * 1e15:.5g} fF from the AC sweep against {charge * 1e15:.5g} fF from the ramp's charge")


@pytest.mark.parametrize("net", gatenet.NETS, ids=NAMES)
def test_load_against_charge_in_whole_pad(net):
    path = ROOT / "build" / "gatenet" / "predriver" / "predriver.raw"
    assert path.is_file(), f"{path} is missing; make gatenet writes it"
    node = f"v({bench.node(net.copy_net)})"
    waves = raw.read(path, [node, f"i(vamm_{net.name})"])
    wiring, gates = gatenet.deck_capacitance(DECK, net.name)
    rising, falling = gatenet.edge_starts()
    for sense, start in (("fall", rising), ("rise", falling)):
        load = gatenet.edge_capacitance(waves["time"], waves[node], waves[f"i(vamm_{net.name})"], 3.3, sense, start)
        assert abs(load / (wiring + gates) - 1) <= LOAD_AGREEMENT, (
            f"{net.name} {sense}: the predriver charges {load * 1e15:.4g} fF in the whole pad against "
            f"{(wiring + gates) * 1e15:.4g} fF in the deck")


@pytest.mark.parametrize("name", NAMES)
def test_rebuilt_deck_against_committed(name):
    assert REBUILT.is_file(), f"{REBUILT} is missing; make gatenet writes it"
    built, committed = (moments.read_net(deck, name) for deck in (REBUILT, DECK))
    assert built.sinks == committed.sinks
    assert gatenet.deck_sources(REBUILT, name) == gatenet.deck_sources(DECK, name)
    assert sorted(ohms for *_, ohms in built.resistors) == sorted(ohms for *_, ohms in committed.resistors)
    exact_built, exact_committed = moments.exact(built), moments.exact(committed)
    pairs = [*zip(exact_built.y, exact_committed.y),
             *((exact_built.elmore[sink], exact_committed.elmore[sink]) for sink in committed.sinks)]
    worst = max(abs(new / old - 1) for new, old in pairs)
    assert worst <= REBUILT_AGREEMENT, f"{name}: a moment or Elmore delay of the rebuilt deck differs by {worst:.3g}"
