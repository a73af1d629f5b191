import re

import numpy
import pytest
from liberty.parser import parse_liberty

from knownpad import arcs, corners, kit, liberty, reference, spef
from knownpad.liberty import LibertyError
from test_liberty import LOADS, SLEWS, TABLES, build_grid, text

# index_2 must add the printed PAD capacitance, not the measured one
PAD_PF = 1.905434567
PRINTED_PAD_PF = 1.90543

ENABLE = {
    "cell_rise": [[2.11, 2.43, 3.62], [2.38, 2.71, 3.94]],
    "cell_fall": [[2.72, 2.95, 4.18], [2.91, 3.17, 4.46]],
    "rise_transition": [[0.63, 1.15, 3.04], [0.71, 1.26, 3.18]],
    "fall_transition": [[0.48, 0.88, 2.51], [0.57, 0.97, 2.64]],
}
DISABLE_SLEWS = [0.1, 0.5, 1.5]
DISABLE = {"cell_rise": [2.31, 2.44, 2.58], "cell_fall": [2.27, 2.39, 2.55]}

SENSES = {"combinational": ("OUT", "positive_unate"), "three_state_enable": ("OE_N", "negative_unate"),
          "three_state_disable": ("OE_N", "positive_unate")}


def enable_grid():
    values = {arcs.Point(slew, load): {kind: table[i][j] for kind, table in ENABLE.items()}
              for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)}
    return arcs.Grid(SLEWS, LOADS, values)


def disable_grid():
    values = {arcs.Point(slew, 0.0): {kind: curve[i] for kind, curve in DISABLE.items()}
              for i, slew in enumerate(DISABLE_SLEWS)}
    return arcs.Grid(DISABLE_SLEWS, [0.0], values)


@pytest.fixture(scope="module")
def rendered(schematic_file, tmp_path_factory):
    corner = corners.parse_corners("tt:25")[0]
    header = kit.read_header(corners.header_file(corner))
    directions = liberty.pininfo(schematic_file)
    pins = [name for name, direction in directions.items()
            if direction in ("input", "inout") and name not in kit.SUPPLIES and name != "PAD"]
    capacitances = {name: 0.002 * (number + 1) for number, name in enumerate(pins)}
    capacitances["PAD"] = PAD_PF
    content = liberty.render(corner, header, schematic_file, "schematic", directions, capacitances,
                             build_grid(LOADS), 1000.0, enable=enable_grid(), disable=disable_grid())
    path = tmp_path_factory.mktemp("oe_n") / liberty.file_name(corner)
    path.write_text(content)
    return path


@pytest.fixture(scope="module")
def library(rendered):
    return parse_liberty(rendered.read_text())


def test_enable_tables_come_back(rendered):
    assert kit.read_header(rendered).pins["PAD"].capacitance == PRINTED_PAD_PF
    for kind, values in ENABLE.items():
        table = kit.kit_table(rendered, "PAD", "OE_N", "", kind, timing_type="three_state_enable")
        assert table.index_1 == pytest.approx(SLEWS)
        assert table.index_2 == pytest.approx([load + PRINTED_PAD_PF for load in LOADS], abs=1e-12)
        assert table.values == pytest.approx(numpy.array(values))


def test_out_pad_tables_stay_apart(rendered):
    for kind, values in TABLES.items():
        table = kit.kit_table(rendered, "PAD", "OUT", "", kind, timing_type="combinational")
        assert table.values == pytest.approx(numpy.array(values))


def test_disable_curves_come_back(rendered):
    for kind, values in DISABLE.items():
        curve = kit.kit_curve(rendered, "PAD", "OE_N", "", kind, "three_state_disable")
        assert curve.index_1 == pytest.approx(DISABLE_SLEWS)
        assert curve.values == pytest.approx(values)


def test_records_of_the_written_arcs(rendered):
    enabled = reference.liberty_records(rendered, SLEWS[0], [LOADS[0]], arc="enable")
    assert {item.kind: item.value_ns for item in enabled} == pytest.approx(
        {kind: table[0][0] for kind, table in ENABLE.items()})

    # one disable value for each slew, repeated at every load
    disabled = reference.liberty_records(rendered, 0.5, [1.0, 20.0], arc="disable")
    assert [(item.arc, item.load_pf, item.kind, item.value_ns) for item in disabled] == [
        ("disable", 1.0, "cell_rise", 2.44), ("disable", 20.0, "cell_rise", 2.44),
        ("disable", 1.0, "cell_fall", 2.39), ("disable", 20.0, "cell_fall", 2.39)]


def test_disable_template_has_slew_alone(library):
    [template] = [group for group in library.get_groups("lu_table_template")
                  if text(group.args[0]) == "oe_n_disable_3"]
    assert text(template["variable_1"]) == "input_net_transition"
    assert template.get_attributes("variable_2") == [] and template.get_attributes("index_2") == []


def test_disable_transitions_are_scalar_zero(rendered):
    content = rendered.read_text()
    for kind in ("rise_transition", "fall_transition"):
        assert len(re.findall(kind + r' \("scalar"\) \{\s*values \("0"\);', content)) == 1
        with pytest.raises(kit.KitError, match="is scalar"):
            kit.kit_table(rendered, "PAD", "OE_N", "", kind, timing_type="three_state_disable")


def test_timing_senses(library):
    [cell] = library.get_groups("cell")
    [pad] = [group for group in cell.get_groups("pin") if text(group.args[0]) == "PAD"]
    found = {text(timing["timing_type"]): (text(timing["related_pin"]), text(timing["timing_sense"]))
             for timing in pad.get_groups("timing")}
    assert found == SENSES


def test_disable_of_several_loads_fails():
    with pytest.raises(LibertyError, match="no load axis"):
        liberty.disable_arc(enable_grid())


def test_sta_reads_the_file_without_warning(rendered, tmp_path):
    output = spef.run_sta(tmp_path, f"read_liberty {rendered}\n")
    assert "Warning" not in output and "Error" not in output
