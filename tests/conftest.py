import os
from pathlib import Path

import pytest

from knownpad import arcs, bench, corners, flow, netlist, ngspice, oe_n, pad_in
from test_disable import DISABLE_SLEWS
from test_float import PULL_OHM
from test_inout_capacitance import start_inout_sessions
from test_library import LIBRARY
from test_pad_in import PAD_IN_POINTS
from test_predriver_point import CORNER as PREDRIVER_CORNER, POINT
from test_resimulate import ENABLE_POINTS, RESIMULATED

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def schematic_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "sky130_fd_io__top_gpiov2.spice"
    path.write_text(netlist.schematic())
    return path


def own_requests(items):
    """What each library corner's own session simulates for the collected tests: only what they read, so
    that a run of one test file pays for its points alone."""
    modules = {item.module.__name__ for item in items}
    requests = {}
    for text in LIBRARY:
        points = set(RESIMULATED[text]) if "test_resimulate" in modules else set()
        if "test_predriver_point" in modules and text == PREDRIVER_CORNER:
            points.add(POINT)
        enable = set(ENABLE_POINTS[text]) if "test_resimulate" in modules else set()
        disable = set(DISABLE_SLEWS.get(text, ())) if "test_disable" in modules else set()
        pull = PULL_OHM if "test_float" in modules else None
        inputs = set(PAD_IN_POINTS.get(text, ())) if "test_pad_in" in modules else set()
        if points or pull or enable or disable or inputs:
            requests[corners.parse_corners(text)[0]] = flow.OwnRequest(
                points=tuple(arcs.Point(*point) for point in sorted(points)), pull_ohm=pull,
                enable=tuple(arcs.Point(*point) for point in sorted(enable)),
                disable=tuple(oe_n.disable_point(slew) for slew in sorted(disable)),
                pad_in=tuple(arcs.Point(*point) for point in sorted(inputs)))
    return requests


# the modules that read the own sessions run last, so that the sessions, started before the first test,
# run beside the others
@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(items):
    readers = {item.module.__name__ for item in items
               if {"own_runs", "inout_runs"} & set(getattr(item, "fixturenames", ()))}
    items.sort(key=lambda item: item.module.__name__ in readers)


@pytest.fixture(scope="session")
def inout_started(request, tmp_path_factory):
    """The direct AC sessions of the bidirectional pins, started only when their test is collected."""
    if "test_inout_capacitance" not in {item.module.__name__ for item in request.session.items}:
        yield {}
        return
    try:
        started = start_inout_sessions(tmp_path_factory.mktemp("inout"))
    except Exception as error:
        started = error
    yield started
    if not isinstance(started, Exception):
        for run, _ in started.values():
            ngspice.stop(run)


@pytest.fixture(scope="session", autouse=True)
def own_started(request, tmp_path_factory, inout_started):
    # a session that cannot start fails the tests that read it, and no others
    try:
        started = flow.start_own_sessions(own_requests(request.session.items), ROOT / "build",
                                          ROOT / "signoff" / "knownpad.toml", tmp_path_factory.mktemp("own"))
    except Exception as error:
        started = error

    # the sessions are the longest chain of the run, so the tests after them, and the runs those tests
    # start, yield the cores to them
    if (isinstance(started, dict) and started) or (isinstance(inout_started, dict) and inout_started):
        os.nice(10)
    yield started
    if not isinstance(started, Exception):
        flow.stop_own_sessions(started)


@pytest.fixture(scope="session")
def own_runs(own_started):
    """Each library corner's own session: the float run and the re-simulated points of every arc.

    Returned by corner text, with OUT to PAD and enable points given and returned as (table slew, outside
    load), disable points by slew and PAD to IN points as (PAD slew, load on IN).
    """
    if isinstance(own_started, Exception):
        raise own_started
    results = flow.finish_own_sessions(own_started)
    return {f"{corner.process}:{corner.temp:g}": {
                "float": result["float"],
                "points": {(point.slew_ns, point.load_pf): values for point, values in result["points"].items()},
                "enable": {(point.slew_ns, point.load_pf): values for point, values in result["enable"].items()},
                "disable": {point.slew_ns: values for point, values in result["disable"].items()},
                "pad_in": {(point.slew_ns, point.load_pf): values for point, values in result["pad_in"].items()}}
            for corner, result in results.items()}


@pytest.fixture
def no_simulation(monkeypatch):
    """Fails any test that reaches for a netlist, a testbench or a transient run."""
    def refuse(*args, **kwargs):
        raise AssertionError("this path must not simulate")

    monkeypatch.setattr(flow, "ensure_netlists", refuse)
    monkeypatch.setattr(bench.Bench, "load", refuse)
    monkeypatch.setattr(arcs, "simulate", refuse)
    monkeypatch.setattr(oe_n, "simulate_enable", refuse)
    monkeypatch.setattr(oe_n, "simulate_disable", refuse)
    monkeypatch.setattr(pad_in, "simulate", refuse)
    monkeypatch.setattr(ngspice, "run", refuse)
