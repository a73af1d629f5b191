import re
import shutil
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from knownpad import arcs, corners, kit, liberty, spef, tables
from knownpad.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
PININFO = CASES / "pininfo.spice"

SLEWS = [0.1, 1.0]
LOADS = [1.0, 5.0, 20.0]
TABLES = {
    "cell_rise": [[1.08, 1.281, 2.034], [1.35, 1.561, 2.324]],
    "cell_fall": [[2.09, 2.372, 3.417], [2.27, 2.568, 3.655]],
    "rise_transition": [[0.51, 1.012, 2.893], [0.603, 1.104, 2.987]],
    "fall_transition": [[0.42, 0.817, 2.316], [0.515, 0.909, 2.402]],
}
PAD_PF = 1.25

# an ff:-40 sample, where a .6g index_2 less the capacitance put 10 pF past the axis
FF_LOADS = [0.01, 1.0, 10.0]
FF_PAD_PF = 1.905434567

# board load and input slew for OpenSTA, both off the grid
BOARD_PF = 3.0
SLEW_NS = 0.4


def text(value):
    return str(getattr(value, "value", value))


def numbers(value):
    items = value if isinstance(value, list) else [value]
    return [float(field) for item in items for field in text(item).split(",")]


@pytest.fixture(scope="module")
def corner():
    return corners.parse_corners("tt:25")[0]


@pytest.fixture(scope="module")
def header(corner):
    return kit.read_header(corners.header_file(corner))


@pytest.fixture(scope="module")
def directions(schematic_file):
    return liberty.pininfo(schematic_file)


@pytest.fixture(scope="module")
def capacitances(directions):
    pins = [name for name, direction in directions.items()
            if direction in ("input", "inout") and name not in kit.SUPPLIES and name != "PAD"]
    values = {name: 0.002 * (number + 1) for number, name in enumerate(pins)}
    values["PAD"] = PAD_PF
    return values


def build_grid(loads):
    values = {}
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(loads):
            values[arcs.Point(slew, load)] = {kind: table[i][j] for kind, table in TABLES.items()}
    return arcs.Grid(SLEWS, loads, values)


@pytest.fixture(scope="module")
def grid():
    return build_grid(LOADS)


@pytest.fixture(scope="module")
def rendered(corner, header, schematic_file, directions, capacitances, grid, tmp_path_factory):
    content = liberty.render(corner, header, schematic_file, "schematic", directions, capacitances, grid, 1000.0)
    path = tmp_path_factory.mktemp("liberty") / liberty.file_name(corner)
    path.write_text(content)
    return path


@pytest.fixture(scope="module")
def cell(rendered):
    library = parse_liberty(rendered.read_text())
    [found] = [group for group in library.get_groups("cell") if text(group.args[0]) == kit.PAD]
    return library, found


def pin_group(cell_group, name):
    [found] = [group for group in cell_group.get_groups("pin") if text(group.args[0]) == name]
    return found


def bilinear(table, slew, load):
    assert SLEWS[0] < slew < SLEWS[1] and LOADS[0] < load < LOADS[1]
    t = (slew - SLEWS[0]) / (SLEWS[1] - SLEWS[0])
    u = (load - LOADS[0]) / (LOADS[1] - LOADS[0])
    return ((1 - t) * (1 - u) * table[0][0] + (1 - t) * u * table[0][1]
            + t * (1 - u) * table[1][0] + t * u * table[1][1])


# pininfo

def test_pininfo_reads_directions_in_order():
    assert list(liberty.pininfo(PININFO, "knownpad_buf").items()) == [
        ("A", "input"), ("EN", "input"), ("Y", "output"), ("PAD", "inout"), ("VDD", "inout"), ("VSS", "inout")]


def test_pininfo_stays_in_its_cell():
    assert liberty.pininfo(PININFO, "knownpad_inv") == {
        "A": "input", "Z": "output", "VDD": "inout", "VSS": "inout"}


@pytest.mark.parametrize("entry", ["EN:Q", "EN", "EN:", "EN:i"])
def test_garbled_direction_fails(tmp_path, entry):
    path = tmp_path / "garbled.spice"
    path.write_text(PININFO.read_text().replace("EN:I", entry))
    with pytest.raises(LibertyError, match="unknown PININFO direction"):
        liberty.pininfo(path, "knownpad_buf")


def test_cell_without_pininfo_fails():
    with pytest.raises(LibertyError, match="no PININFO lines for knownpad_bare"):
        liberty.pininfo(PININFO, "knownpad_bare")


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="no PININFO lines for knownpad_no_cell"):
        liberty.pininfo(PININFO, "knownpad_no_cell")


def test_pad_directions(directions):
    assert directions["OUT"] == "input"
    assert directions["OE_N"] == "input"
    assert directions["PAD"] == "inout"
    assert directions["IN"] == "output"


# rendered view

def test_rendered_view_parses(cell):
    library, _ = cell
    assert text(library.args[0]) == "knownpad__top_gpiov2_tt_25"


def test_load_index_is_net_total(cell):
    library, _ = cell
    [template] = library.get_groups("lu_table_template")
    assert numbers(template["index_1"]) == pytest.approx(SLEWS)
    assert numbers(template["index_2"]) == pytest.approx([load + PAD_PF for load in LOADS])


@pytest.fixture(scope="module")
def ff_lib(corner, header, schematic_file, directions, capacitances, tmp_path_factory):
    content = liberty.render(corner, header, schematic_file, "schematic", directions,
                             {**capacitances, "PAD": FF_PAD_PF}, build_grid(FF_LOADS), 1000.0)
    path = tmp_path_factory.mktemp("ff") / liberty.file_name(corner)
    path.write_text(content)
    table = kit.kit_table(path, "PAD", "OUT", "", "cell_rise")
    return content, table, kit.read_header(path).pins["PAD"].capacitance


def test_outside_loads_come_back_from_the_file(ff_lib):
    content, table, pad = ff_lib
    assert re.search(r'pin \("PAD"\) \{[^}]*capacitance : 1\.90543;', content)

    assert re.search(r'index_2 \("1\.91543, 2\.90543, 11\.90543"\)', content)
    assert table.index_2 - pad == pytest.approx(FF_LOADS, abs=1e-12)

    # first and last point of each axis, looked up as a reader does, at the load plus the capacitance
    assert table.index_1[-1] == SLEWS[-1]
    assert tables.interpolate(table, SLEWS[0], FF_LOADS[0] + pad) == pytest.approx(TABLES["cell_rise"][0][0])
    assert tables.interpolate(table, SLEWS[-1], FF_LOADS[-1] + pad) == pytest.approx(TABLES["cell_rise"][-1][-1])


def test_load_past_the_last_is_refused(ff_lib):
    # the last index is written 11.90543, so a load up to 5e-6 pF past it is read as the last point
    _, table, pad = ff_lib
    assert table.precision_2[1] == pytest.approx(5e-6)
    last = TABLES["cell_rise"][-1][-1]
    assert tables.interpolate(table, SLEWS[-1], FF_LOADS[-1] + 4e-6 + pad) == pytest.approx(last)
    with pytest.raises(tables.TableError, match="outside the table"):
        tables.interpolate(table, SLEWS[-1], FF_LOADS[-1] + 6e-6 + pad)


def test_every_signal_pin_is_present(cell, directions):
    _, cell_group = cell
    pins = [text(group.args[0]) for group in cell_group.get_groups("pin")]
    assert sorted(pins) == sorted(set(directions) - set(kit.SUPPLIES))
    assert len(pins) == len(set(pins))


def test_pg_pins_are_the_ten_supplies(cell, header):
    _, cell_group = cell
    pg_pins = {text(group.args[0]): group for group in cell_group.get_groups("pg_pin")}
    assert sorted(pg_pins) == sorted(kit.SUPPLIES)
    assert len(pg_pins) == 10
    for name, group in pg_pins.items():
        assert text(group["voltage_name"]) == header.pg_pins[name].voltage_name


def test_pin_capacitances_are_written(cell, capacitances):
    _, cell_group = cell
    for name, value in capacitances.items():
        assert float(pin_group(cell_group, name)["capacitance"]) == pytest.approx(value)


def test_pad_tables_are_the_grid(cell):
    _, cell_group = cell
    [timing] = pin_group(cell_group, "PAD").get_groups("timing")
    assert text(timing["related_pin"]) == "OUT"
    for kind, table in TABLES.items():
        [group] = timing.get_groups(kind)
        assert group.get_array("values") == pytest.approx(numpy.array(table))


def test_missing_input_capacitance_fails(corner, header, schematic_file, directions, capacitances, grid):
    partial = {name: value for name, value in capacitances.items() if name != "OE_N"}
    with pytest.raises(LibertyError, match="OE_N"):
        liberty.render(corner, header, schematic_file, "schematic", directions, partial, grid, 1000.0)


def test_missing_inout_capacitance_fails(corner, header, schematic_file, directions, capacitances, grid):
    partial = {name: value for name, value in capacitances.items() if name != "AMUXBUS_B"}
    with pytest.raises(LibertyError, match="inout AMUXBUS_B has no measured capacitance"):
        liberty.render(corner, header, schematic_file, "schematic", directions, partial, grid, 1000.0)


def test_missing_pad_capacitance_fails(corner, header, schematic_file, directions, capacitances, grid):
    partial = {name: value for name, value in capacitances.items() if name != "PAD"}
    with pytest.raises(LibertyError, match="PAD"):
        liberty.render(corner, header, schematic_file, "schematic", directions, partial, grid, 1000.0)


# capacitances added to a written file

BIDIRECTIONAL = ("AMUXBUS_A", "AMUXBUS_B", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD_A_NOESD_H")


def without_capacitance(content, names):
    """The rendered text with the capacitance line of each named pin taken out."""
    lines = content.splitlines(keepends=True)
    kept, pin = [], None
    for line in lines:
        if line.strip().startswith("pin ("):
            pin = line.split('"')[1]
        if pin in names and line.strip().startswith("capacitance :"):
            continue
        kept.append(line)
    return "".join(kept)


def test_added_capacitances_are_where_the_writer_puts_them(rendered, capacitances):
    content = rendered.read_text()
    stripped = without_capacitance(content, BIDIRECTIONAL + ("OE_N",))
    assert stripped.count("capacitance :") == content.count("capacitance :") - 6
    added = {name: capacitances[name] for name in ("PAD_A_NOESD_H", "AMUXBUS_B", "OE_N", "AMUXBUS_A",
                                                    "PAD_A_ESD_0_H", "PAD_A_ESD_1_H")}
    assert liberty.add_capacitances(stripped, added) == content


def test_adding_a_capacitance_beside_is_pad(rendered, capacitances):
    content = rendered.read_text()
    assert liberty.add_capacitances(without_capacitance(content, ("PAD",)), {"PAD": PAD_PF}) == content


@pytest.mark.parametrize("name, values, reason", [
    ("second", {"AMUXBUS_A": 0.1}, "AMUXBUS_A has a capacitance already"),
    ("output", {"IN": 0.1}, "IN is no input or inout"),
    ("absent", {"AMUXBUS_C": 0.1}, "AMUXBUS_C has 0 pin groups"),
])
def test_add_capacitances_refuses(rendered, name, values, reason):
    with pytest.raises(LibertyError, match=reason):
        liberty.add_capacitances(rendered.read_text(), values)


def test_add_capacitances_refuses_a_garbled_group(rendered):
    content = without_capacitance(rendered.read_text(), ("AMUXBUS_A",))
    head = 'pin ("AMUXBUS_A") {'
    cut = content[:content.index(head)] + head + "\n      direction : inout;\n"
    with pytest.raises(LibertyError, match="not closed"):
        liberty.add_capacitances(cut, {"AMUXBUS_A": 0.1})
    ground = "related_ground_pin : VSSA;"
    doubled = content.replace(ground, f"{ground}\n      {ground}", 1)
    with pytest.raises(LibertyError, match="2 related_ground_pin lines"):
        liberty.add_capacitances(doubled, {"AMUXBUS_A": 0.1})


# lookup in OpenSTA

def run_sta(folder, liberty_path):
    (folder / "top.v").write_text(
        "module top (out, oe_n, pad);\n"
        "  input out;\n"
        "  input oe_n;\n"
        "  output pad;\n"
        f"  {kit.PAD} u (.OUT(out), .OE_N(oe_n), .PAD(pad));\n"
        "endmodule\n")
    return spef.run_sta(folder,
                        f"read_liberty {liberty_path}\n"
                        "read_verilog top.v\n"
                        "link_design top\n"
                        f"set_load {BOARD_PF} [get_ports pad]\n"
                        f"set_input_transition {SLEW_NS} [get_ports out]\n"
                        "report_dcalc -from u/OUT -to u/PAD -digits 6\n")


def section(output, start, end=None):
    assert start in output, output
    part = output.split(start, 1)[1]
    return part.split(end, 1)[0] if end else part


def test_sta_looks_up_board_load_plus_pad(rendered, tmp_path):
    folder = tmp_path / "sta"
    folder.mkdir()
    output = run_sta(folder, shutil.copy(rendered, folder))

    edges = {"cell_rise": section(output, "OUT ^ -> PAD ^", "OUT v -> PAD v"),
             "cell_fall": section(output, "OUT v -> PAD v")}
    for kind, report in edges.items():
        totals = re.findall(r"total_output_net_capacitance = ([\d.]+)", report)
        assert totals
        assert all(float(total) == pytest.approx(BOARD_PF + PAD_PF, abs=1e-6) for total in totals)

        delay = re.search(r"^Delay = ([\d.]+)", report, re.M)
        assert delay is not None, report
        assert float(delay.group(1)) == pytest.approx(bilinear(TABLES[kind], SLEW_NS, BOARD_PF), abs=2e-6)
