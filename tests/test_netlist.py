import csv
import re
from itertools import takewhile
from pathlib import Path

import pytest

from knownpad import corners, kit, netlist, ngspice, raw
from knownpad.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
STRAPS = CASES / "two_straps.spice"
COLUMNS = "path,schematic_w,schematic_l,layout_w,layout_l\n"

ESD_KIT_MODEL = "sky130_fd_pr__esd_nfet_g5v0d10v5"
ESD_SUBSTITUTE = "sky130_fd_pr__nfet_g5v0d10v5"
LOCAL_ESD = "sky130_fd_io__gpio_ovtv2_buf_localesd"
STUBS = {"Xggnfet6_q0": "nwellring_tok6", "Xggnfet1_q0": "nwellring_tok1"}

# one row gives W only, the other W and L
PICKED = ("Xopath_q0/Xodrvr_q0/Xodrvr_q0/Xres_q0/XI28/RI1", "Xctrl_q0/Xhld_dis_blk_q0/Rshort_hld_i_h")


@pytest.fixture(scope="module")
def written(schematic_file):
    return schematic_file.read_text()


@pytest.fixture(scope="module")
def cells(schematic_file):
    return netlist.read_spice(schematic_file)


@pytest.fixture(scope="module")
def kit_cells():
    return netlist.hierarchy(netlist.read_spice(kit.kit_spice()), kit.PAD)


def table_rows():
    with open(netlist.DRAWN_SIZES, newline="") as handle:
        return {row["path"]: row for row in csv.DictReader(handle)}


def instance_line(cells, top, path):
    cell = cells[top]
    names = path.split("/")
    for depth, name in enumerate(names):
        found = [line for line in cell.lines if line.split()[0].lower() == name.lower()]
        assert len(found) == 1, f"{cell.name} has {len(found)} instances {name}"
        if depth == len(names) - 1:
            return found[0]
        cell = cells[[word for word in found[0].split() if "=" not in word][-1]]


def size(line, key):
    found = re.search(rf"\b{key}=(\S+)", line, re.I)
    assert found is not None, f"no {key}= on {line}"
    return float(found.group(1))


def nets(line):
    return [word for word in line.split()[1:] if "=" not in word][:-1]


def device_lines(text, model):
    return [line for line in text.splitlines()
            if not line.startswith("*") and re.search(rf"\b{model}\b", line)]


# schematic header

def test_first_line_names_generator(written):
    first = written.splitlines()[0]
    assert first.startswith("* ")
    assert "knownpad.netlist" in first
    assert kit.PAD in first


def test_header_lists_every_correction(written):
    header = list(takewhile(lambda line: line.startswith("*"), written.splitlines()))

    stub_notes = [line for line in header if LOCAL_ESD in line]
    assert len(stub_notes) == 1
    assert all(instance in stub_notes[0] for instance in STUBS)

    count = len(netlist.read_drawn_sizes())
    resistor_notes = [line for line in header if "drawn at other sizes" in line]
    assert len(resistor_notes) == 1
    assert re.search(rf"\b{count}\b", resistor_notes[0])
    assert "drawn_sizes.csv" in resistor_notes[0]


# corrections

def test_nwellring_stubs_are_open(cells, written):
    host = cells[LOCAL_ESD]
    for instance, stub in STUBS.items():
        [line] = [line for line in host.lines if line.split()[0] == instance]
        assert nets(line)[-1] == stub
        assert "VDDIO_Q" in nets(line)

        # an open stub has exactly one connection in the whole schematic
        assert len(re.findall(rf"\b{stub}\b", written)) == 1


def test_kit_has_no_stubs(kit_cells):
    host = kit_cells[LOCAL_ESD]
    for instance in STUBS:
        [line] = [line for line in host.lines if line.split()[0] == instance]
        assert nets(line)[-1] == "VDDIO_Q"


@pytest.mark.parametrize("path", PICKED)
def test_picked_row_is_at_drawn_size(cells, kit_cells, path):
    row = table_rows()[path]
    written_line = instance_line(cells, kit.PAD, path)
    kit_line = instance_line(kit_cells, kit.PAD, path)
    keys = [key for key in ("w", "l") if row[f"layout_{key}"]]
    assert keys
    for key in keys:
        drawn, kit_value = float(row[f"layout_{key}"]), float(row[f"schematic_{key}"])
        assert drawn != kit_value
        assert size(written_line, key) == pytest.approx(drawn, abs=1e-12)
        assert size(kit_line, key) == pytest.approx(kit_value, abs=1e-12)


def test_every_row_is_at_drawn_size(cells):
    for path, sizes in netlist.read_drawn_sizes():
        line = instance_line(cells, kit.PAD, path)
        for key, (_, drawn) in sizes.items():
            assert size(line, key) == pytest.approx(drawn, abs=1e-12), path


# ESD clamp

def test_schematic_keeps_esd_clamp(written):
    assert device_lines(written, ESD_KIT_MODEL)


def test_plain_replaces_esd_clamp(written):
    clamps = device_lines(written, ESD_KIT_MODEL)
    plain = netlist.plain(written)

    assert not device_lines(plain, ESD_KIT_MODEL)
    plain_lines = set(plain.splitlines())
    for line in clamps:
        assert line.replace(ESD_KIT_MODEL, ESD_SUBSTITUTE) in plain_lines
    assert len(device_lines(plain, ESD_SUBSTITUTE)) == len(device_lines(written, ESD_SUBSTITUTE)) + len(clamps)


def test_plain_without_clamp_fails():
    with pytest.raises(NetlistError, match=ESD_KIT_MODEL):
        netlist.plain(STRAPS.read_text())


def test_extracted_replaces_esd_clamp():
    text = (f".subckt {kit.PAD} PAD VSSD\n"
            f"X0 VSSD VSSD PAD VSSD {ESD_KIT_MODEL} w=5.57 l=0.6\n"
            ".ends\n")
    result = netlist.extracted(text, "flat.spice")

    assert result.startswith("* ")
    assert "flat.spice" in result.splitlines()[0]
    assert f"X0 VSSD VSSD PAD VSSD {ESD_SUBSTITUTE} w=5.57 l=0.6" in result.splitlines()
    assert not device_lines(result, ESD_KIT_MODEL)


def test_extracted_without_clamp_fails():
    text = (f".subckt {kit.PAD} PAD VSSD\n"
            f"X0 VSSD VSSD PAD VSSD {ESD_SUBSTITUTE} w=5.57 l=0.6\n"
            ".ends\n")
    with pytest.raises(NetlistError, match="flat.spice"):
        netlist.extracted(text, "flat.spice")


# uniquified paths

def test_correcting_one_instance_clones_its_cell():
    cells = netlist.hierarchy(netlist.read_spice(STRAPS), "knownpad_pair")
    original = list(cells["knownpad_strap"].lines)

    cell, number = netlist.uniquify_path(cells, "knownpad_pair", "Xleft/RI1")
    cell.lines[number] = netlist.set_size(cell.lines[number], "W", 0.65)

    assert cell.name != "knownpad_strap"
    assert cells["knownpad_strap"].lines == original
    assert size(instance_line(cells, "knownpad_pair", "Xleft/RI1"), "W") == 0.65
    assert size(instance_line(cells, "knownpad_pair", "Xright/RI1"), "W") == 0.26

    # the clone is now used once, so a second correction there clones nothing
    again, _ = netlist.uniquify_path(cells, "knownpad_pair", "Xleft/RI1")
    assert again.name == cell.name
    assert len(cells) == 3


def test_nested_path_clones_every_shared_level(tmp_path):
    cells = netlist.hierarchy(netlist.read_spice(STRAPS), "knownpad_bank")
    cell, number = netlist.uniquify_path(cells, "knownpad_bank", "Xhigh/Xright/RI1")
    cell.lines[number] = netlist.set_size(cell.lines[number], "L", 0.025)

    # the written text must hold the clones under their own names
    path = tmp_path / "bank.spice"
    path.write_text(netlist.write_cells(cells, ["bank with one corrected strap"]))
    reread = netlist.read_spice(path)

    expected = {"Xlow/Xleft/RI1": 2.0, "Xlow/Xright/RI1": 2.0, "Xhigh/Xleft/RI1": 2.0, "Xhigh/Xright/RI1": 0.025}
    for instance, length in expected.items():
        assert size(instance_line(reread, "knownpad_bank", instance), "L") == length, instance
        assert size(instance_line(reread, "knownpad_bank", instance), "W") == 0.26, instance


def test_path_through_device_fails():
    cells = netlist.hierarchy(netlist.read_spice(STRAPS), "knownpad_pair")
    with pytest.raises(NetlistError, match="device"):
        netlist.uniquify_path(cells, "knownpad_pair", "Xleft/RI1/R0")


def test_path_to_missing_instance_fails():
    cells = netlist.hierarchy(netlist.read_spice(STRAPS), "knownpad_pair")
    with pytest.raises(NetlistError, match="Xmiddle"):
        netlist.uniquify_path(cells, "knownpad_pair", "Xmiddle/RI1")


# table of drawn sizes

def test_table_reads_sizes(tmp_path):
    table = tmp_path / "drawn_sizes.csv"
    table.write_text(COLUMNS + "Xa/RI1,0.26,,0.65,\nXb/Rshort,1,1,0.23,0.025\n")
    assert netlist.read_drawn_sizes(table) == [
        ("Xa/RI1", {"W": (0.26, 0.65)}),
        ("Xb/Rshort", {"W": (1.0, 0.23), "L": (1.0, 0.025)}),
    ]


@pytest.mark.parametrize("text, word", [
    ("path,schematic_w,schematic_l,layout_w\nXa/RI1,0.26,,0.65\n", "layout_l"),
    ("path,schematic_w,layout_w,layout_l\nXa/RI1,0.26,0.65,\n", "schematic_l"),
    (COLUMNS + "Xa/RI1,0.26,,,\n", "only one of schematic_w and layout_w"),
    (COLUMNS + "Xa/RI1,,,0.65,\n", "only one of schematic_w and layout_w"),
    (COLUMNS + "Xa/RI1,0.26,1,0.65,\n", "only one of schematic_l and layout_l"),
    (COLUMNS + "Xa/RI1,0.26,,0.65\n", "fields"),
    (COLUMNS + "Xa/RI1,0.26,,0.65,,0.1\n", "fields"),
    (COLUMNS + "Xa/RI1,wide,,0.65,\n", "not a number"),
    (COLUMNS + "Xa/RI1,,,,\n", "changes no size"),
])
def test_garbled_table_fails(tmp_path, text, word):
    table = tmp_path / "drawn_sizes.csv"
    table.write_text(text)
    with pytest.raises(NetlistError, match=word):
        netlist.read_drawn_sizes(table)


def test_row_with_wrong_kit_size_fails(tmp_path):
    # the kit gives W=0.66 here, so a table row of 0.26 is wrong
    table = tmp_path / "drawn_sizes.csv"
    table.write_text(COLUMNS + f"{PICKED[0]},0.26,,1.32,\n")
    with pytest.raises(NetlistError, match=r"kit gives W=0\.66"):
        netlist.schematic(drawn_sizes=netlist.read_drawn_sizes(table))


def test_row_with_missing_instance_fails():
    rows = [("Xopath_q0/Xodrvr_q0/Xodrvr_q0/Xres_q0/XI28/RI9", {"W": (0.66, 1.32)})]
    with pytest.raises(NetlistError, match="RI9"):
        netlist.schematic(drawn_sizes=rows)


# top cell

def test_unknown_top_fails():
    with pytest.raises(NetlistError, match="knownpad_no_top"):
        netlist.schematic(top="knownpad_no_top")


def test_unknown_top_in_small_netlist_fails():
    with pytest.raises(NetlistError, match="knownpad_no_top"):
        netlist.hierarchy(netlist.read_spice(STRAPS), "knownpad_no_top")


# metal tokens, whose drawn widths set only the match

# narrowest width of each metal among the tokens, drawn or in the kit's netlist; a token is two resistors of
# 0.01 um in series
TOKEN_WIDTHS_UM = {"m1": 0.23, "m2": 0.26}
TOKEN_LENGTH_UM = 0.01
SHORT_OHM = 0.05


def token_deck(corner):
    lines = [f"metal tokens at {corner.process}:{corner.temp:g}",
             f'.lib "{kit.models()}" {corner.process}',
             f".temp {corner.temp:g}"]
    for metal, width in TOKEN_WIDTHS_UM.items():
        model = f"sky130_fd_pr__res_generic_{metal}"
        lines += [f"V{metal} {metal} 0 DC 1",
                  f"R{metal}a {metal} {metal}_mid {model} w={width} l={TOKEN_LENGTH_UM}",
                  f"R{metal}b {metal}_mid 0 {model} w={width} l={TOKEN_LENGTH_UM}"]
    # a one-point sweep, because the raw reader takes a sweep's scale
    return "\n".join(lines + [".control", "set num_threads=1", "dc Vm1 1 1 1", "write tokens.raw i(Vm1) i(Vm2)",
                              ".endc", ".end", ""])


def test_metal_tokens_are_shorts(tmp_path):
    # 1 V across each token, so its resistance is the inverse of its current
    found = {}
    for corner in corners.parse_corners("tt:25,ss:125,ff:-40"):
        job = ngspice.Job(f"tokens_{corner.process}", tmp_path / corner.process, token_deck(corner), ["tokens.raw"])
        [path] = ngspice.run(job)
        waves = raw.read(path, ["i(Vm1)", "i(Vm2)"])
        for metal in TOKEN_WIDTHS_UM:
            found[corner.process, metal] = 1.0 / abs(float(waves[f"i(V{metal})"][0]))

    assert all(0 < ohm < SHORT_OHM for ohm in found.values()), found
    assert max(found, key=found.get) == ("ss", "m1")
    assert found["ss", "m1"] == pytest.approx(0.0171, abs=0.0005)

    # by hand from the combined set's sheet resistance of 0.124 ohm, loose enough for the model's dw
    hand = 0.124 * 2 * TOKEN_LENGTH_UM / TOKEN_WIDTHS_UM["m1"]
    assert 0.8 * hand < found["tt", "m1"] < 1.5 * hand
