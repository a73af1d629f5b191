from pathlib import Path

import pytest

from knownpad import ngspice
from knownpad.ngspice import Job, SimulationError, run, run_all, shares

CASES = Path(__file__).parent / "cases"


def job(name, folder, expect=("rc.raw",)):
    return Job(name=name, folder=folder, deck=(CASES / f"{name}.spice").read_text(), expect=list(expect))


def test_good_run_returns_raw_files(tmp_path):
    folder = tmp_path / "rc"
    paths = run(job("rc", folder, ["rc.raw", "rc_ascii.raw", "ac.raw"]))

    assert paths == [folder / "rc.raw", folder / "rc_ascii.raw", folder / "ac.raw"]
    assert all(path.stat().st_size > 0 for path in paths)
    assert (folder / "deck.spice").is_file()
    assert "No. of Data Rows" in (folder / "ngspice.log").read_text()


def long_job(folder):
    deck = (CASES / "rc.spice").read_text().replace("tran 10p 10n 0 10p", "tran 1f 1m 0 1f")
    return Job(name="long", folder=folder, deck=deck, expect=["rc.raw"])


def test_started_run_finishes_with_raw_files(tmp_path):
    folder = tmp_path / "rc"
    started = ngspice.start(job("rc", folder))

    assert ngspice.finish(started) == [folder / "rc.raw"]
    assert started.log.closed


def test_stopped_run_fails_when_finished(tmp_path):
    folder = tmp_path / "long"
    started = ngspice.start(long_job(folder))
    ngspice.stop(started)

    assert started.process.returncode is not None
    with pytest.raises(SimulationError, match=f"{folder}.*exit status"):
        ngspice.finish(started)


def test_stop_after_finish_is_harmless(tmp_path):
    started = ngspice.start(job("rc", tmp_path / "rc"))
    ngspice.finish(started)
    ngspice.stop(started)

    assert started.process.returncode == 0


def test_old_run_folder_is_emptied(tmp_path):
    folder = tmp_path / "rc"
    folder.mkdir()
    (folder / "deck.spice").write_text("old deck\n")
    (folder / "stale.raw").write_text("old result\n")

    run(job("rc", folder))

    assert not (folder / "stale.raw").exists()


def test_foreign_folder_is_not_emptied(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    (folder / "notes.txt").write_text("keep\n")

    with pytest.raises(SimulationError, match=str(folder)):
        run(job("rc", folder))
    assert (folder / "notes.txt").is_file()


def test_syntax_error_names_folder(tmp_path):
    folder = tmp_path / "syntax"
    with pytest.raises(SimulationError, match=str(folder)) as error:
        run(job("syntax_error", folder))
    assert "Undefined parameter [red]" in str(error.value)


def test_deck_without_single_thread_is_refused(tmp_path):
    folder = tmp_path / "threads"
    with pytest.raises(SimulationError, match="num_threads=1"):
        run(job("no_threads", folder))
    assert not (folder / "ngspice.log").exists()


def test_thread_count_outside_control_is_refused(tmp_path):
    deck = (CASES / "no_threads.spice").read_text().replace(".control", "* set num_threads=1\n.control")
    with pytest.raises(SimulationError, match="num_threads=1"):
        run(Job(name="threads", folder=tmp_path / "threads", deck=deck, expect=["rc.raw"]))


def test_second_thread_count_is_refused(tmp_path):
    deck = (CASES / "rc.spice").read_text().replace("set num_threads=1", "set num_threads=1\nset num_threads=4")
    with pytest.raises(SimulationError, match="num_threads=1"):
        run(Job(name="threads", folder=tmp_path / "threads", deck=deck, expect=["rc.raw"]))


def test_missing_raw_file_fails(tmp_path):
    folder = tmp_path / "noraw"
    with pytest.raises(SimulationError, match=f"{folder}.*rc.raw is missing"):
        run(job("no_raw", folder))


def test_failed_measurement_fails(tmp_path):
    folder = tmp_path / "measure"
    with pytest.raises(SimulationError, match=f"{folder}.*measure"):
        run(job("measure_fail", folder))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    folder = tmp_path / "rc"
    with pytest.raises(SimulationError, match=f"{folder}.*not on PATH"):
        run(job("rc", folder))


def test_run_all_names_failed_folder(tmp_path, capsys):
    good = job("rc", tmp_path / "good")
    bad = job("syntax_error", tmp_path / "bad")

    with pytest.raises(SimulationError) as error:
        run_all([good, bad], workers=2)

    message = str(error.value)
    assert "1 of 2 runs failed" in message
    assert str(tmp_path / "bad") in message
    assert str(tmp_path / "good") not in message
    progress = capsys.readouterr().err
    assert "done" in progress and "rc" in progress
    assert "failed" in progress and "syntax_error" in progress


def test_run_all_returns_every_job(tmp_path, capsys):
    jobs = [job("rc", tmp_path / "first"), job("rc", tmp_path / "second")]
    jobs[1].name = "rc_second"

    results = run_all(jobs, workers=2)

    assert results == {"rc": [tmp_path / "first" / "rc.raw"], "rc_second": [tmp_path / "second" / "rc.raw"]}
    progress = capsys.readouterr().err.splitlines()
    assert sorted(line.split()[1] for line in progress) == ["1/2", "2/2"]


def test_run_all_refuses_shared_folder(tmp_path):
    jobs = [job("rc", tmp_path / "same"), job("no_raw", tmp_path / "same")]
    with pytest.raises(SimulationError, match="same"):
        run_all(jobs, workers=1)


def test_shares_deal_round_robin_and_drop_empty_workers():
    assert shares(["a", "b", "c"], 2) == [(0, ["a", "c"]), (1, ["b"])]
    assert shares(["a"], 3) == [(0, ["a"])]
    assert shares([], 2) == []
