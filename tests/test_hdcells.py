import math
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from knownpad import hdcells, kit, measure
from knownpad.hdcells import BASE, CELLS, FAST, HdCellError, Row

INVERTER, BUFFER = CELLS
EDGES = ("rise", "fall")


def header(derate=0.5, lower=(10.0, 30.0), upper=(90.0, 70.0)):
    return hdcells.Header(
        path=Path("made_up.lib"), time_ns=1.0, load_pf=1.0, nom_voltage=1.8, nom_temperature=25.0,
        input_pct={"rise": 50.0, "fall": 50.0}, output_pct={"rise": 50.0, "fall": 50.0},
        slew_lower_pct=dict(zip(EDGES, lower)), slew_upper_pct=dict(zip(EDGES, upper)), slew_derate=derate)


def kit_text():
    return hdcells.liberty_path(BASE).read_text()


def inverter_only(text):
    """The kit's tt Liberty cut down to its header and inv_1, which ends where inv_12 starts."""
    first = text.rindex("\n", 0, text.index('cell ("')) + 1
    start = text.rindex("\n", 0, text.index(f'cell ("{INVERTER.name}")')) + 1
    end = text.rindex("\n", 0, text.index(f'cell ("{INVERTER.name}2")')) + 1
    return text[:first] + text[start:end] + "}\n"


# input ramp

def test_ramp_spans_the_slew_over_the_thresholds_and_derate():
    made_up = header()

    # 0.1 ns of library slew is 0.2 ns between the thresholds, which are 80 % of the rise and 40 % of the fall
    assert hdcells.ramp_ns(0.1, made_up, "rise") == pytest.approx(0.25, rel=1e-12)
    assert hdcells.ramp_ns(0.1, made_up, "fall") == pytest.approx(0.5, rel=1e-12)

    times = hdcells.timing(0.1, made_up)
    assert times["fall_start"] == pytest.approx(0.2 + 0.25 + 1.0, rel=1e-12)
    assert times["stop"] == pytest.approx(0.2 + 0.25 + 1.0 + 0.5 + 1.0, rel=1e-12)


def test_ramp_measures_back_to_the_slew():
    made_up = header()
    times = hdcells.timing(0.1, made_up)
    time = numpy.array([0.0, times["start"], times["start"] + times["rise"], times["fall_start"],
                        times["fall_start"] + times["fall"], times["stop"]])
    wave = numpy.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    levels = made_up.levels()
    for edge in EDGES:
        slew = made_up.slew_derate * measure.transition(time, wave, levels[edge]["low"], levels[edge]["high"], edge)
        assert slew == pytest.approx(0.1, rel=1e-9)


def test_kit_header_of_each_corner():
    tt = hdcells.corner_header(BASE)
    ff = hdcells.corner_header(FAST)
    assert (tt.nom_voltage, tt.nom_temperature) == (1.8, 25.0)
    assert (ff.nom_voltage, ff.nom_temperature) == (1.95, -40.0)
    assert tt.slew_derate == 1.0
    assert hdcells.ramp_ns(0.06, tt, "rise") == pytest.approx(0.1, rel=1e-12)


def test_corner_with_another_temperature_fails(monkeypatch):
    monkeypatch.setitem(hdcells.LIBERTY, BASE, hdcells.LIBERTY[FAST])
    with pytest.raises(HdCellError, match="nom_temperature is -40 C, not 25 C"):
        hdcells.corner_header(BASE)


# kit tables

def test_kit_table_of_inv_1_at_one_grid_point():
    arc = hdcells.kit_arc(hdcells.liberty_path(BASE), INVERTER)

    # line 77009 of the tt Liberty: cell_fall, 2nd slew, 3rd load
    assert arc.slews_ns[1] == 0.0230506
    assert arc.loads_pf[2] == 0.00356533
    assert arc.value("cell_fall", 1, 2) == 0.0299354
    assert arc.values["cell_rise"].shape == (7, 7)


def test_grid_takes_the_table_points():
    arc = hdcells.kit_arc(hdcells.liberty_path(BASE), INVERTER)
    points = hdcells.grid(arc)
    assert [(point.slew_ns, point.load_pf) for point in points[:3]] == [
        (0.0230506, 0.00133517), (0.0230506, 0.00356533), (0.0230506, 0.00952062)]
    assert points[-1].slew_ns == 0.122474


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(HdCellError, match="not found"):
        hdcells.kit_arc(tmp_path / "nokit.lib", INVERTER)


def test_missing_cell_fails():
    cell = replace(INVERTER, name="sky130_fd_sc_hd__nocell_1")
    with pytest.raises(HdCellError, match="no cell sky130_fd_sc_hd__nocell_1"):
        hdcells.kit_arc(hdcells.liberty_path(BASE), cell)


def test_garbled_table_value_fails(tmp_path):
    text = inverter_only(kit_text())
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    assert hdcells.kit_arc(path, INVERTER).value("cell_fall", 1, 2) == 0.0299354

    path.write_text(text.replace("0.0299354000", "0.02993x4000", 1))
    with pytest.raises(kit.KitError, match=r"cell_fall values is not a number \('0.02993x4000'\)"):
        hdcells.kit_arc(path, INVERTER)


def test_missing_table_fails(tmp_path):
    text = inverter_only(kit_text())
    path = tmp_path / "short.lib"
    path.write_text(text.replace("rise_transition (", "rise_transitions (", 1))
    with pytest.raises(kit.KitError, match="has 0 rise_transition tables"):
        hdcells.kit_arc(path, INVERTER)


# measurement

def inverter_waves():
    """An input that rises at 0.2 ns over 0.1 ns and falls at 1.5 ns over 0.2 ns, and an output that falls
    from 0.27 ns over 0.1 ns and rises from 1.62 ns over 0.3 ns."""
    time = numpy.array([0.0, 0.2, 0.27, 0.3, 0.37, 1.5, 1.62, 1.7, 1.92, 3.0])
    vin = numpy.interp(time, [0.0, 0.2, 0.3, 1.5, 1.7, 3.0], [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    vout = numpy.interp(time, [0.0, 0.27, 0.37, 1.62, 1.92, 3.0], [1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    return time, vin, vout


def test_inverter_delays_and_transitions_by_hand():
    time, vin, vout = inverter_waves()
    values = hdcells.measure_waves(time, vin, vout, INVERTER.sense, header(derate=0.5, lower=(20.0, 20.0),
                                                                          upper=(80.0, 80.0)), 1.5)

    # falling output: 50 % at 0.32 ns after the input's 0.25 ns, 80 to 20 % over 0.06 ns; rising output: 50 %
    # at 1.77 ns after the input's 1.6 ns, 20 to 80 % over 0.18 ns; each transition is halved by the derate
    assert values["cell_fall"] == pytest.approx(0.07, rel=1e-9)
    assert values["fall_transition"] == pytest.approx(0.03, rel=1e-9)
    assert values["cell_rise"] == pytest.approx(0.17, rel=1e-9)
    assert values["rise_transition"] == pytest.approx(0.09, rel=1e-9)


def test_buffer_names_its_edges_after_the_output():
    time, vin, vout = inverter_waves()
    values = hdcells.measure_waves(time, vin, 1.8 - vout, BUFFER.sense, header(derate=1.0, lower=(20.0, 20.0),
                                                                              upper=(80.0, 80.0)), 1.5)
    assert values["cell_rise"] == pytest.approx(0.07, rel=1e-9)
    assert values["rise_transition"] == pytest.approx(0.06, rel=1e-9)
    assert values["cell_fall"] == pytest.approx(0.17, rel=1e-9)
    assert values["fall_transition"] == pytest.approx(0.18, rel=1e-9)


def test_unsettled_output_fails():
    time, vin, vout = inverter_waves()
    with pytest.raises(HdCellError, match="before the rising input"):
        hdcells.measure_waves(time, vin, vout, BUFFER.sense, header(), 1.5)


def test_missing_raw_file_names_the_run_folder(tmp_path):
    run = {"cells": [{"cell": INVERTER}]}
    with pytest.raises(HdCellError, match=f"run folder {tmp_path}"):
        hdcells.measure_run(tmp_path / "run0.raw", run, header())


# summary

def rows(errors):
    return [Row("cell", corner, model_set, "cell_rise", 0.1, 0.01, 1.0 + error / 100, 1.0, error)
            for corner, model_set, error in errors]


ERRORS = [("tt:25", "combined", -3.0), ("ff:-40", "ngspice", -9.0), ("tt:25", "combined", 5.0),
          ("tt:25", "ngspice", -12.0), ("ff:-40", "combined", 8.0), ("tt:25", "combined", -1.0),
          ("ff:-40", "ngspice", -20.0), ("tt:25", "ngspice", -10.0), ("ff:-40", "combined", 2.0),
          ("ff:-40", "ngspice", -7.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_signed_medians_and_shifts_by_hand(order):
    found = rows(ERRORS[::order])
    assert hdcells.signed_medians(found) == {
        ("tt:25", "combined"): -1.0, ("ff:-40", "combined"): 5.0,
        ("tt:25", "ngspice"): -11.0, ("ff:-40", "ngspice"): -9.0}

    # from tt:25 to ff:-40: -1 to 5 on combined, -11 to -9 on ngspice
    assert hdcells.shifts(found) == {"combined": 6.0, "ngspice": 2.0}


def test_shift_without_a_corner_fails():
    with pytest.raises(HdCellError, match="no rows at ff:-40"):
        hdcells.shifts(rows([("tt:25", "combined", 1.0)]))


def test_nan_error_fails():
    with pytest.raises(HdCellError, match="nan"):
        hdcells.signed_medians(rows([("tt:25", "combined", math.nan)]))


def test_report_lines():
    lines = hdcells.report_lines(rows(ERRORS), "make hd")
    assert lines[0] == "## Standard cells on both model sets"
    assert "| tt:25 | -1.00 % | -11.00 % |" in lines
    assert "| Shift from tt:25 to ff:-40 | +6.00 points | +2.00 points |" in lines
    assert sum(line.startswith("| cell |") for line in lines) == len(ERRORS)
