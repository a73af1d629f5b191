from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from knownpad import bench, corners, flow, junction, kit, ngspice, pincap
from test_library import LIBRARY, committed

ROOT = Path(__file__).resolve().parents[1]

# every inout pin of the cell, PAD among them
BIDIRECTIONAL = ("AMUXBUS_A", "AMUXBUS_B", "PAD", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD_A_NOESD_H")
ANALOG_SWITCHES = ("ANALOG_EN", "ANALOG_POL", "ANALOG_SEL")


def written_inout(path):
    """Each inout pin of a written Liberty with its capacitance in pF, or None where it has none."""
    library = parse_liberty(Path(path).read_text())
    [cell] = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == kit.PAD]
    found = {}
    for group in cell.get_groups("pin"):
        if str(group["direction"]) == "inout":
            value = group.get("capacitance")
            found[str(group.args[0]).strip('"')] = None if value is None else float(value)
    return found


def driver_off_levels(pad_bench):
    """The driver off (OE_N high, OUT low), the analog switches off and every mode pin at its level; the
    bidirectional pins have no source, so each is open while another is tested."""
    levels = pad_bench.mode()
    levels.update({pin: pad_bench.rail(pin, 0) for pin in ANALOG_SWITCHES})
    levels["OUT"] = pad_bench.rail("OUT", 0)
    levels["OE_N"] = pad_bench.rail("OE_N", 1)
    return levels


def start_inout_sessions(folder):
    """One AC session a corner of the library that sweeps every bidirectional pin over its own swing."""
    files = flow.ensure_netlists(ROOT / "build", ROOT / "signoff" / "knownpad.toml")
    started = {}
    try:
        for text in LIBRARY:
            corner = corners.parse_corners(text)[0]
            pad_bench = bench.Bench.load(corner, files["extracted"], "extracted")
            planned = pincap.open_job(pad_bench, list(BIDIRECTIONAL), Path(folder) / f"inout_{corner.process}",
                                      driver_off_levels(pad_bench))
            started[text] = (ngspice.start(planned[1]), planned)
    except Exception:
        for run, _ in started.values():
            ngspice.stop(run)
        raise
    return started


@pytest.fixture(scope="module")
def inout_runs(inout_started):
    """The direct AC runs by corner text and pin."""
    if isinstance(inout_started, Exception):
        raise inout_started
    try:
        for run, _ in inout_started.values():
            ngspice.finish(run)
    finally:
        for run, _ in inout_started.values():
            ngspice.stop(run)
    return {text: pincap.measured([planned]) for text, (_, planned) in inout_started.items()}


@pytest.mark.parametrize("text", LIBRARY)
def test_every_inout_pin_has_a_capacitance(text):
    found = written_inout(committed(text))
    assert sorted(found) == sorted(BIDIRECTIONAL)
    missing = sorted(pin for pin, value in found.items() if value is None)
    assert not missing, f"{committed(text).name}: no capacitance on {', '.join(missing)}"


@pytest.mark.parametrize("pin", BIDIRECTIONAL)
@pytest.mark.parametrize("text", LIBRARY)
def test_inout_capacitance_against_a_direct_ac_run(text, pin, inout_runs):
    written = written_inout(committed(text))[pin]
    direct = inout_runs[text][pin]["capacitance_pf"]
    assert written is not None, f"{pin} at {text} has no capacitance in {committed(text).name}"
    _, error, allowed = junction.worst_error([0.0], [written * 1e3], [direct * 1e3])
    assert abs(error) <= allowed, (f"{pin} at {text}: {written:.4g} pF in {committed(text).name} against "
                                   f"{direct:.4g} pF from AC runs, {error:+.3g} fF where {allowed:.3g} fF is allowed")
