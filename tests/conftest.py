from pathlib import Path

import pytest

from knownpad import arcs, bench, corners, flow, netlist
from test_float import PULL_OHM
from test_predriver_point import POINT
from test_resimulate import POINTS

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def schematic_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "sky130_fd_io__top_gpiov2.spice"
    path.write_text(netlist.schematic())
    return path


@pytest.fixture(scope="session")
def own_runs(tmp_path_factory):
    """The float run and the re-simulated points at tt:25, from one ngspice session.

    Points are given and returned as (table slew, outside load).
    """
    corner = corners.parse_corners("tt:25")[0]
    points = [arcs.Point(slew, outside) for slew, outside in sorted(set(POINTS) | {POINT})]
    floated, measured = flow.own_session(corner, points, PULL_OHM, ROOT / "build",
                                         ROOT / "signoff" / "knownpad.toml", tmp_path_factory.mktemp("own"))
    return {"float": floated, "points": {(point.slew_ns, point.load_pf): values for point, values in measured.items()}}


@pytest.fixture
def no_simulation(monkeypatch):
    """Fails any test that reaches for a netlist, a testbench or a transient run."""
    def refuse(*args, **kwargs):
        raise AssertionError("this path must not simulate")

    monkeypatch.setattr(flow, "ensure_netlists", refuse)
    monkeypatch.setattr(bench.Bench, "load", refuse)
    monkeypatch.setattr(arcs, "simulate", refuse)
