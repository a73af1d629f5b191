import os
from pathlib import Path

import pytest

from knownpad import arcs, bench, corners, flow, netlist
from test_float import PULL_OHM
from test_library import LIBRARY
from test_predriver_point import CORNER as PREDRIVER_CORNER, POINT
from test_resimulate import RESIMULATED

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def schematic_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "sky130_fd_io__top_gpiov2.spice"
    path.write_text(netlist.schematic())
    return path


@pytest.fixture(scope="session")
def own_runs(request, tmp_path_factory):
    """Each library corner's own session: the float run and the re-simulated OUT to PAD points.

    Only what the collected tests read is simulated, so a run of one test file pays for its points
    alone. Returned by corner text, with points given and returned as (table slew, outside load).
    """
    modules = {item.module.__name__ for item in request.session.items}
    requests = {}
    for text in LIBRARY:
        points = set(RESIMULATED[text]) if "test_resimulate" in modules else set()
        if "test_predriver_point" in modules and text == PREDRIVER_CORNER:
            points.add(POINT)
        pull = PULL_OHM if "test_float" in modules else None
        if points or pull:
            requests[corners.parse_corners(text)[0]] = ([arcs.Point(*point) for point in sorted(points)], pull)
    results = flow.own_sessions(requests, ROOT / "build", ROOT / "signoff" / "knownpad.toml", os.cpu_count() or 1,
                                tmp_path_factory.mktemp("own"))
    return {f"{corner.process}:{corner.temp:g}": {
                "float": floated,
                "points": {(point.slew_ns, point.load_pf): values for point, values in measured.items()}}
            for corner, (floated, measured) in results.items()}


@pytest.fixture
def no_simulation(monkeypatch):
    """Fails any test that reaches for a netlist, a testbench or a transient run."""
    def refuse(*args, **kwargs):
        raise AssertionError("this path must not simulate")

    monkeypatch.setattr(flow, "ensure_netlists", refuse)
    monkeypatch.setattr(bench.Bench, "load", refuse)
    monkeypatch.setattr(arcs, "simulate", refuse)
