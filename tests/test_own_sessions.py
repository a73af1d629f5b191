from pathlib import Path

import pytest

from knownpad import corners, flow, ngspice
from knownpad.ngspice import Job, SimulationError

CASES = Path(__file__).parent / "cases"
TT, SS, FF = corners.parse_corners("tt:25,ss:125,ff:-40")


def fake_jobs(monkeypatch, decks):
    """own_job in place: each corner's session runs the named case deck and returns its raw paths."""
    def own_job(corner, request, out, config, folder):
        name = decks[corner]
        if name is None:
            return None, lambda found: {"found": list(found)}
        if name == "long":
            deck = (CASES / "rc.spice").read_text().replace("tran 10p 10n 0 10p", "tran 1f 1m 0 1f")
        else:
            deck = (CASES / f"{name}.spice").read_text()
        return Job(name, folder, deck, ["rc.raw"]), lambda found: {"found": list(found)}

    monkeypatch.setattr(flow, "own_job", own_job)


def test_sessions_return_by_corner(tmp_path, monkeypatch):
    fake_jobs(monkeypatch, {TT: "rc", SS: "rc", FF: None})
    started = flow.start_own_sessions(dict.fromkeys((TT, SS, FF)), tmp_path, None, tmp_path)

    assert flow.finish_own_sessions(started) == {TT: {"found": [tmp_path / "own_tt_25" / "rc.raw"]},
                                                 SS: {"found": [tmp_path / "own_ss_125" / "rc.raw"]},
                                                 FF: {"found": []}}


@pytest.mark.parametrize("order", [(TT, SS), (SS, TT)])
def test_failed_session_names_its_folder(tmp_path, monkeypatch, order):
    bad, good = order
    fake_jobs(monkeypatch, {bad: "syntax_error", good: "rc"})
    started = flow.start_own_sessions(dict.fromkeys((TT, SS)), tmp_path, None, tmp_path)

    with pytest.raises(SimulationError, match=f"own_{bad.process}_"):
        flow.finish_own_sessions(started)
    assert all(run.process.returncode is not None for run, _ in started.values())


# the sessions are waited for in order, so a failure stops only those after it
def test_failed_session_stops_a_later_one(tmp_path, monkeypatch):
    fake_jobs(monkeypatch, {TT: "syntax_error", SS: "long"})
    started = flow.start_own_sessions(dict.fromkeys((TT, SS)), tmp_path, None, tmp_path)

    with pytest.raises(SimulationError, match="own_tt_25"):
        flow.finish_own_sessions(started)
    assert started[SS][0].process.returncode not in (None, 0)


def test_session_that_cannot_start_stops_the_started(tmp_path, monkeypatch):
    fake_jobs(monkeypatch, {TT: "long", SS: "no_threads"})
    begun = []
    start = ngspice.start

    def record(job):
        begun.append(start(job))
        return begun[-1]

    monkeypatch.setattr(ngspice, "start", record)
    with pytest.raises(SimulationError, match="num_threads=1"):
        flow.start_own_sessions(dict.fromkeys((TT, SS)), tmp_path, None, tmp_path)
    assert [run.process.returncode is not None for run in begun] == [True]
