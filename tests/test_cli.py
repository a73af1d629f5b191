from knownpad import cli


def test_unknown_pad_fails_and_writes_nothing(tmp_path, capsys):
    status = cli.main(["liberty", "--pad", "nopad", "--out", str(tmp_path / "build"), "--lib", str(tmp_path / "lib")])
    assert status == 1
    assert "unknown pad nopad" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_unknown_corner_fails_and_writes_nothing(tmp_path, capsys):
    status = cli.main(["liberty", "--corners", "xx:25", "--out", str(tmp_path / "build"), "--lib", str(tmp_path / "lib")])
    assert status == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("knownpad liberty:") and len(error.splitlines()) == 1
    assert not any(tmp_path.iterdir())


def test_corner_without_temperature_fails(tmp_path, capsys):
    status = cli.main(["compare", "--corner", "tt", "--out", str(tmp_path / "build"), "--reports", str(tmp_path)])
    assert status == 1
    assert not any(tmp_path.iterdir())
