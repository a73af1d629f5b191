import math
import re
import shutil
from pathlib import Path

import pytest

from knownpad import arcs, committed, copycheck, corners, flow, kit
from knownpad.copycheck import CopyCheckError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
REPORT = ROOT / "reports" / copycheck.REPORT
FIGURES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def figures(value):
    return dict.fromkeys(FIGURES, value)


# bound

@pytest.mark.parametrize("reduced", [1.00499, 0.99501])
def test_just_under_the_bound_passes(reduced):
    [row] = copycheck.compare({"cell_rise": 1.0}, {"cell_rise": reduced})
    assert row.difference_pct == pytest.approx((reduced - 1.0) * 100.0)


@pytest.mark.parametrize("reduced", [1.00501, 0.99499])
def test_just_past_the_bound_fails(reduced):
    with pytest.raises(CopyCheckError, match=r"cell_rise differs by [-+]0\.501 %"):
        copycheck.compare({"cell_rise": 1.0}, {"cell_rise": reduced})


@pytest.mark.parametrize("worst_at", [0, -1])
def test_worst_figure_is_named(worst_at):
    unreduced = figures(2.0)
    reduced = figures(2.0)
    reduced[FIGURES[1 if worst_at == 0 else 0]] = 2.02
    reduced[FIGURES[worst_at]] = 1.97
    with pytest.raises(CopyCheckError) as raised:
        copycheck.compare(unreduced, reduced)
    message = str(raised.value)
    assert message.startswith(f"{FIGURES[worst_at]} differs by -1.500 %")
    assert "unreduced 2, reduced 1.97" in message
    assert "2 figures are past it" in message


def test_missing_figure_fails():
    reduced = figures(1.0)
    del reduced["fall_transition"]
    with pytest.raises(CopyCheckError, match="fall_transition is missing from the reduced copy"):
        copycheck.compare(figures(1.0), reduced)


def test_not_a_number_fails():
    reduced = figures(1.0)
    reduced["cell_fall"] = math.nan
    with pytest.raises(CopyCheckError, match="cell_fall is nan on the reduced copy"):
        copycheck.compare(figures(1.0), reduced)


# the committed report against the build

@pytest.fixture(scope="module")
def record():
    return copycheck.read_report(REPORT)


@pytest.fixture(scope="module")
def planned(record):
    return copycheck.plan(corners.parse_corners(record.label)[0], BUILD)


def test_report_digests_match_the_build(record):
    copycheck.check_digests(record, BUILD)


def test_report_figures_within_bound(record, planned):
    table = copycheck.check_figures(record, copycheck.figure_names(planned))
    assert len(table) == len(arcs.KINDS) + len(copycheck.BIAS_SHARES)


# changed inputs

@pytest.fixture
def build_copy(tmp_path):
    """Both copies of the build in a folder of their own, as in another clone."""
    for copy in copycheck.COPIES:
        source = flow.paths(BUILD)[copy]
        target = flow.paths(tmp_path)[copy]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    return tmp_path


def edit_one_digit(path):
    text = path.read_text()
    position = next(index for index in range(len(text) // 2, len(text)) if text[index].isdigit())
    digit = "1" if text[position] == "0" else "0"
    path.write_text(text[:position] + digit + text[position + 1:])


def append_one_character(source, folder):
    target = Path(folder) / source.name
    target.write_text(source.read_text() + " ")
    return target


def test_build_in_another_folder_passes(record, build_copy):
    copycheck.check_digests(record, build_copy)


@pytest.mark.parametrize("copy, name", [("unreduced", "unreduced copy"), ("extracted", "characterised copy")])
def test_changed_copy_is_named(record, build_copy, copy, name):
    edit_one_digit(flow.paths(build_copy)[copy])
    with pytest.raises(CopyCheckError) as raised:
        copycheck.check_digests(record, build_copy)
    message = str(raised.value)
    assert f"{name} is {flow.paths(BUILD)[copy].name}" in message
    assert "deck" not in message and message.count(" is ") == 1
    assert message.endswith(f"run `{record.command}` again")


def test_changed_deck_is_named(record, monkeypatch):
    monkeypatch.setattr(copycheck, "STEP_NS", copycheck.STEP_NS * 2)
    with pytest.raises(CopyCheckError) as raised:
        copycheck.check_digests(record, BUILD)
    message = str(raised.value)
    assert "deck OUT_PAD_unreduced_0 is" in message and "deck OUT_PAD_extracted_0 is" in message
    assert "pincap" not in message and "copy is" not in message


def test_changed_model_library_is_named(record, tmp_path, monkeypatch):
    changed = append_one_character(kit.models(), tmp_path)
    monkeypatch.setattr(kit, "models", lambda kit="sky130": changed)
    with pytest.raises(CopyCheckError, match=r": model library is sky130\.lib\.spice [0-9a-f]{12} in the report "
                                              r"and sky130\.lib\.spice [0-9a-f]{12} in \S+; run"):
        copycheck.check_digests(record, BUILD)


def test_changed_kit_header_is_named(record, tmp_path, monkeypatch):
    corner = corners.parse_corners(record.label)[0]
    changed = append_one_character(corners.header_file(corner), tmp_path)
    monkeypatch.setattr(corners, "header_file", lambda corner, pad=kit.PAD, kit="sky130": changed)
    with pytest.raises(CopyCheckError, match=r": kit header is \S+\.lib [0-9a-f]{12} in the report and \S+\.lib "
                                              r"[0-9a-f]{12} in \S+; run"):
        copycheck.check_digests(record, BUILD)


def test_missing_copy_fails(record, build_copy):
    flow.paths(build_copy)["unreduced"].unlink()
    with pytest.raises(CopyCheckError, match=r"unreduced\.spice not found; `knownpad netlist` writes both copies"):
        copycheck.check_digests(record, build_copy)


# edited reports

def edited(tmp_path, change):
    path = tmp_path / copycheck.REPORT
    path.write_text("\n".join(change(REPORT.read_text().splitlines())) + "\n")
    return path


def replace_row(lines, first_cell, change):
    index = next(index for index, line in enumerate(lines) if line.startswith(f"| {first_cell} |"))
    cells = change(lines[index].split(" | "))
    return lines[:index] + [" | ".join(cells)] + lines[index + 1:]


def without(lines, prefix):
    return [line for line in lines if not line.startswith(prefix)]


def test_edited_digest_line_is_named(tmp_path):
    def flip(cells):
        digest = cells[2].rstrip(" |")
        return cells[:2] + [("0" if digest[0] != "0" else "1") + digest[1:] + " |"]

    path = edited(tmp_path, lambda lines: replace_row(lines, "deck pincap_PAD_extracted", flip))
    with pytest.raises(CopyCheckError) as raised:
        copycheck.check_digests(copycheck.read_report(path), BUILD)
    message = str(raised.value)
    assert message.startswith(f"{path}: deck pincap_PAD_extracted is pincap_PAD_extracted/deck.spice ")
    assert message.count(" is ") == 1


def test_missing_digest_line_is_named(tmp_path):
    path = edited(tmp_path, lambda lines: without(lines, "| kit header |"))
    with pytest.raises(CopyCheckError, match=r": kit header has no digest; run"):
        copycheck.check_digests(copycheck.read_report(path), BUILD)


def test_digest_of_no_input_fails(tmp_path):
    extra = "| netlist | other.spice | " + "0" * 64 + " |"
    path = edited(tmp_path, lambda lines: lines[:-2] + [extra] + lines[-2:])
    with pytest.raises(CopyCheckError, match=r": netlist is no input of the check; run"):
        copycheck.check_digests(copycheck.read_report(path), BUILD)


def half_digest(cells):
    return cells[:2] + [cells[2][:32] + " |"]


def garbled_value(cells):
    return cells[:1] + ["fast ns"] + cells[2:]


def other_unit(cells):
    return cells[:1] + [cells[1].replace(" ns", " ps")] + cells[2:]


GARBLED = {
    "no title": (lambda lines: lines[1:], r"does not begin with the title"),
    "no command": (lambda lines: without(lines, "Made by"), r"names the command that made it 0 times, not once"),
    "no digest table": (lambda lines: without(lines, committed.DIGESTS_HEADING), r"has no input digest table$"),
    "empty digest table": (lambda lines: [line for line in lines if not committed.DIGEST_ROW.fullmatch(line)],
                           r"the input digest table is empty$"),
    "short digest": (lambda lines: replace_row(lines, "characterised copy", half_digest),
                     r"input digest row '\| characterised copy \| .*' is garbled$"),
    "no figures table": (lambda lines: without(lines, copycheck.FIGURES_HEADING), r"has no figures table$"),
    "no figures separator": (lambda lines: without(lines, "|---|---|---|---|---|"),
                             r"the figures table has no separator line under its heading$"),
    "figure not a number": (lambda lines: replace_row(lines, "cell_fall", garbled_value),
                            r"cell_fall on the unreduced copy is 'fast', not a number$"),
    "figure in another unit": (lambda lines: replace_row(lines, "rise_transition", other_unit),
                               r"rise_transition is given in ps, not ns$"),
    "figure twice": (lambda lines: replace_row(lines, "cell_fall", lambda cells: ["| cell_rise"] + cells[1:]),
                     r"the figures table holds cell_rise twice$"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_report_fails_in_one_line(tmp_path, case):
    change, reason = GARBLED[case]
    with pytest.raises(CopyCheckError, match=reason) as raised:
        copycheck.read_report(edited(tmp_path, change))
    assert "\n" not in str(raised.value)


def test_missing_report_fails(tmp_path):
    with pytest.raises(CopyCheckError, match=r"cannot read \S+netlist-reduction\.md"):
        copycheck.read_report(tmp_path / copycheck.REPORT)


# edited figures

def reduced_by(factor):
    def change(cells):
        value, figure_unit = cells[1].split()
        return cells[:2] + [f"{float(value) * factor:.6g} {figure_unit}"] + cells[3:]
    return change


@pytest.mark.parametrize("factor", [1.00499, 0.99501])
def test_report_figure_just_under_the_bound_passes(tmp_path, planned, factor):
    path = edited(tmp_path, lambda lines: replace_row(lines, "cell_fall", reduced_by(factor)))
    copycheck.check_figures(copycheck.read_report(path), copycheck.figure_names(planned))


@pytest.mark.parametrize("factor", [1.00501, 0.99499])
def test_report_figure_just_past_the_bound_fails(tmp_path, planned, factor):
    path = edited(tmp_path, lambda lines: replace_row(lines, "cell_fall", reduced_by(factor)))
    with pytest.raises(CopyCheckError, match=rf"^{re.escape(str(path))}: cell_fall differs by [-+]0\.501 %"):
        copycheck.check_figures(copycheck.read_report(path), copycheck.figure_names(planned))


def test_report_figure_not_a_number_fails(tmp_path, planned):
    path = edited(tmp_path, lambda lines: replace_row(lines, "fall_transition",
                                                      lambda cells: cells[:2] + ["nan ns"] + cells[3:]))
    with pytest.raises(CopyCheckError, match=r"fall_transition is nan on the reduced copy"):
        copycheck.check_figures(copycheck.read_report(path), copycheck.figure_names(planned))


def test_report_missing_figure_fails(tmp_path, planned):
    last = copycheck.figure_names(planned)[-1]
    path = edited(tmp_path, lambda lines: without(lines, f"| {last} |"))
    with pytest.raises(CopyCheckError, match=rf"the figures table lacks {re.escape(last)}$"):
        copycheck.check_figures(copycheck.read_report(path), copycheck.figure_names(planned))


def test_report_unknown_figure_fails(tmp_path, planned):
    first = copycheck.figure_names(planned)[len(arcs.KINDS)]

    def add_row(lines):
        index = next(index for index, line in enumerate(lines) if line.startswith(f"| {first} |"))
        extra = lines[index].replace(f"| {first} |", "| PAD capacitance at 1.65 V |")
        return lines[:index + 1] + [extra] + lines[index + 1:]

    path = edited(tmp_path, add_row)
    with pytest.raises(CopyCheckError, match=r"holds PAD capacitance at 1\.65 V, which the check does not measure$"):
        copycheck.check_figures(copycheck.read_report(path), copycheck.figure_names(planned))
