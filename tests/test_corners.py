import pytest

from knownpad.corners import (
    Corner, comparable, header_file, header_names, model_sections, parse_corners, processes)
from knownpad.kit import PAD, SUPPLIES, KitError, read_header, supplies

# header, core and I/O supply of each corner, as the kit's files under PDK_ROOT give them
CORNER_HEADERS = {
    "tt:25": ("tt_tt_025C_1v80_3v30", 25.0, 1.80, 3.30),
    "ss:125": ("ss_ss_100C_1v60_3v00", 100.0, 1.60, 3.00),
    "ff:-40": ("ff_ff_n40C_1v95_5v50", -40.0, 1.95, 5.50),
}


def fake_kit(root, names, models_text=None):
    folder = root / "sky130A" / "libs.ref" / "sky130_fd_io" / "lib"
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).write_text("library (case) { }\n")
    if models_text is not None:
        models = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        models.parent.mkdir(parents=True)
        models.write_text(models_text)
    return folder


# corner list

def test_parse_corners():
    assert parse_corners("tt:25,ss:125,ff:-40") == [
        Corner("tt", 25.0), Corner("ss", 125.0), Corner("ff", -40.0)]
    assert parse_corners(" tt : 25 , ff:-40.5 ") == [Corner("tt", 25.0), Corner("ff", -40.5)]


@pytest.mark.parametrize("text, word", [
    ("", "empty"),
    ("tt:25,", "empty"),
    ("sf:25", "unknown process"),
    ("hh:25", "unknown process"),
    ("tt", "no temperature"),
    ("tt:", "no temperature"),
    ("tt:warm", "not a number"),
    ("ss:nan", "not finite"),
])
def test_parse_corners_rejects(text, word):
    with pytest.raises(KitError) as error:
        parse_corners(text)
    assert word in str(error.value)
    assert "\n" not in str(error.value)


def test_processes_are_headed_model_sections():
    assert set(processes()) == {"tt", "ss", "ff"}
    assert set(processes()) <= set(model_sections())


# header names and model sections

def test_header_names_of_the_kit():
    names = {name.path.name: name for name in header_names()}
    name = names[f"{PAD}_ff_ff_n40C_1v95_5v50_nointpwr.lib"]
    assert (name.process_n, name.process_p, name.temp, name.vccd, name.vddio, name.nointpwr) == (
        "ff", "ff", -40.0, 1.95, 5.5, True)


def test_header_names_refuse_a_garbled_name(tmp_path, monkeypatch):
    fake_kit(tmp_path, [f"{PAD}_tt_tt_025C_1v80_3v30.lib", f"{PAD}_tt_025C.lib"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"{PAD}_tt_025C.lib .*does not follow"):
        header_names()


def test_header_names_of_an_empty_folder(tmp_path, monkeypatch):
    fake_kit(tmp_path, [])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no Liberty for pad"):
        header_names()


@pytest.mark.parametrize("text, word", [(None, "not found"), ("* no sections\n.include x.spice\n", "no .lib sections")])
def test_model_sections_missing(tmp_path, monkeypatch, text, word):
    fake_kit(tmp_path, [], text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=word):
        model_sections()


# header choice

@pytest.mark.parametrize("corner, stem", [(corner, values[0]) for corner, values in CORNER_HEADERS.items()])
def test_header_file(corner, stem):
    [parsed] = parse_corners(corner)
    assert header_file(parsed).name == f"{PAD}_{stem}.lib"


@pytest.mark.parametrize("corner", CORNER_HEADERS)
def test_corner_header_voltages_and_supplies(corner):
    stem, temp, core, io = CORNER_HEADERS[corner]
    [parsed] = parse_corners(corner)
    path = header_file(parsed)
    assert path.name == f"{PAD}_{stem}.lib"

    header = read_header(path)
    assert header.operating_conditions.temperature == temp
    assert header.voltage_map == {
        "VSS": 0.0, "VCCD": core, "VCCHIB": core, "VDDA": io, "VDDIO": io, "VDDIO_Q": io,
        "VSSA": 0.0, "VSSD": 0.0, "VSSIO": 0.0, "VSSIO_Q": 0.0, "VSWITCH": io}

    expected = {"VCCD": core, "VCCHIB": core, "VDDA": io, "VDDIO": io, "VDDIO_Q": io, "VSWITCH": io,
                "VSSA": 0.0, "VSSD": 0.0, "VSSIO": 0.0, "VSSIO_Q": 0.0}
    volts = supplies(header)
    assert list(volts) == list(SUPPLIES)
    for name in SUPPLIES:
        assert volts[name] == expected[name], name


def test_header_file_ambiguous():
    # the three ss_ss -40 C headers share one VDDIO, so the rule cannot pick one
    with pytest.raises(KitError, match="ambiguous"):
        header_file(Corner("ss", -40.0))


def test_header_file_unknown_pad():
    with pytest.raises(KitError, match="no Liberty"):
        header_file(Corner("tt", 25.0), pad="sky130_fd_io__top_nopad")


def test_header_file_unknown_kit():
    with pytest.raises(KitError, match="unknown kit nokit"):
        header_file(Corner("tt", 25.0), kit="nokit")


def test_header_file_unknown_process():
    # hh is a model section of the kit with no Liberty of its own
    with pytest.raises(KitError, match="no hh_hh Liberty"):
        header_file(Corner("hh", 25.0))


@pytest.mark.parametrize("corner, expected", [("tt:25", True), ("ff:-40", True), ("ss:125", False)])
def test_comparable(corner, expected):
    [parsed] = parse_corners(corner)
    ok, reason = comparable(parsed)
    assert ok is expected
    if expected:
        assert reason is None
    else:
        assert "100 C" in reason and "125 C" in reason
