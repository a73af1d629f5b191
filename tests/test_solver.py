import re
from pathlib import Path

import pytest

from knownpad import committed, copycheck, flow, solver
from knownpad.solver import SolverError
from test_copycheck import build_copy, edit_one_digit, replace_row, without

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
REPORT = ROOT / "reports" / solver.REPORT
LISTED = solver.listed_misses(ROOT / "signoff" / "pending")

SESSION = "OUT to PAD at 0.02 ns and 0.01 pF"
CAPACITANCE = copycheck.capacitance_figure(0.825)


def pair(figure, default, klu):
    expected = [(SESSION, figure)]
    return expected, {"default": {expected[0]: default}, "klu": {expected[0]: klu}}


def ordered(smaller, larger, order):
    return (smaller, larger) if order == "KLU larger" else (larger, smaller)


# the bound, 0.01 ps up to 0.1 ns and 0.01 % above it, with no floor for a capacitance

INSIDE = {
    "ps": ("cell_rise", 0.05, 0.05 + 0.0099e-3),
    "%": ("cell_fall", 5.0, 5.0 * (1 + 0.99e-4)),
    "% of a capacitance": (CAPACITANCE, 1.9, 1.9 * (1 + 0.99e-4)),
}
PAST = {
    "ps": ("cell_rise", 0.05, 0.05 + 0.0101e-3, r"[-+]0\.0101 ps .*past its bound of 0\.0100 ps"),
    "%": ("cell_fall", 5.0, 5.0 * (1 + 1.01e-4), r"[-+]0\.505\d ps .*past its bound of 0\.50\d\d ps"),
    "% of a capacitance": (CAPACITANCE, 1.9, 1.9 * (1 + 1.01e-4), r"[-+]0\.010\d % .*past its bound of 0\.0100 %"),
    "capacitance under the ps floor": (CAPACITANCE, 0.05, 0.05 + 0.0099e-3,
                                       r"[-+]0\.019\d % .*past its bound of 0\.0100 %"),
}
ORDERS = ("KLU larger", "default larger")


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("unit", INSIDE)
def test_just_inside_the_bound_passes(unit, order):
    figure, smaller, larger = INSIDE[unit]
    [row] = solver.compare(*pair(figure, *ordered(smaller, larger, order)))
    assert row.within and abs(row.difference) == pytest.approx(larger - smaller)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("unit", PAST)
def test_just_past_the_bound_fails(unit, order):
    figure, smaller, larger, reason = PAST[unit]
    with pytest.raises(SolverError, match=rf"^{re.escape(figure)} of {SESSION} differs by {reason}"):
        solver.compare(*pair(figure, *ordered(smaller, larger, order)))


KEY = "solver:OUT_to_PAD_at_0.02_ns_and_0.01_pF/cell_rise"


@pytest.mark.parametrize("order", ORDERS)
def test_listed_miss_passes_and_stays_a_miss(order):
    figure, smaller, larger, _ = PAST["ps"]
    [row] = solver.compare(*pair(figure, *ordered(smaller, larger, order)), listed={KEY})
    assert row.key == KEY and not row.within


def test_listed_figure_within_the_bound_fails():
    figure, smaller, larger = INSIDE["ps"]
    with pytest.raises(SolverError, match=rf"signoff/pending lists {re.escape(KEY)}, which is no figure past"):
        solver.compare(*pair(figure, smaller, larger), listed={KEY})


def test_miss_listed_under_another_key_fails():
    figure, smaller, larger, _ = PAST["ps"]
    with pytest.raises(SolverError, match=r"lists solver:OUT_to_PAD_at_0\.02_ns_and_0\.01_pF/cell_fall, which is"):
        solver.compare(*pair(figure, smaller, larger), listed={KEY.replace("cell_rise", "cell_fall")})


def test_listed_misses_come_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# comment\n{KEY}   the reason\nreduce:other  another row\n")
    assert solver.listed_misses(pending) == {KEY}
    with pytest.raises(SolverError, match="cannot read .*absent"):
        solver.listed_misses(tmp_path / "absent")


def test_figure_missing_on_one_solver_fails():
    expected, values = pair("cell_rise", 1.0, 1.0)
    del values["klu"][expected[0]]
    with pytest.raises(SolverError, match=rf"cell_rise of {SESSION} is missing on KLU"):
        solver.compare(expected, values)


# session logs

LOG = """Circuit: * sky130_fd_io__top_gpiov2 OUT to PAD transient, tt:25, extracted netlist

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver

Number of lines in the deck = 8342
Netlist loading time = 13.2
Subckt and Param expansion time = 28.1
Netlist parsing time = 9.7

Total analysis time (seconds) = 23.6
Transient analysis time = 23.4
"""


def test_log_gives_set_up_and_analysis():
    seconds = solver.log_seconds(LOG, "klu", "run")
    assert seconds == pytest.approx({"setup": 51.0, "analysis": 23.6})


BAD_LOGS = {
    "no solver line": (LOG.replace("Using KLU as Direct Linear Solver\n", ""), "klu",
                       r"^run: the log names no matrix solver$"),
    "the other solver": (LOG, "default", r"^run: the log names KLU as its matrix solver, not SPARSE 1\.3$"),
    "both solvers": (LOG + "Using SPARSE 1.3 as Direct Linear Solver\n", "klu",
                     r"names KLU and SPARSE 1\.3 as its matrix solver, not KLU$"),
    "no parsing time": (LOG.replace("Netlist parsing time = 9.7\n", ""), "klu",
                        r"^run: the log gives 'Netlist parsing time' 0 times, not once$"),
    "no analysis time": (LOG.replace("Total analysis time (seconds) = 23.6\n", ""), "klu",
                         r"'Total analysis time \(seconds\)' 0 times"),
    "time not a number": (LOG.replace("= 28.1", "= fast"), "klu",
                          r"'Subckt and Param expansion time' is 'fast', not a number$"),
}


@pytest.mark.parametrize("case", BAD_LOGS)
def test_bad_log_fails(case):
    text, meant, reason = BAD_LOGS[case]
    with pytest.raises(SolverError, match=reason):
        solver.log_seconds(text, meant, "run")


def test_rusage_goes_last_in_the_control_block():
    deck = "* deck\n.control\ntran 1n 10n\n.endc\n.end\n"
    assert solver.with_rusage(deck, "one") == "* deck\n.control\ntran 1n 10n\nrusage all\n.endc\n.end\n"
    with pytest.raises(SolverError, match=r"deck one holds 0 \.endc lines, not one"):
        solver.with_rusage("* deck\n.end\n", "one")


# the committed report against the build

@pytest.fixture(scope="module")
def record():
    return solver.read_report(REPORT)


@pytest.fixture(scope="module")
def planned(record):
    return solver.check_digests(record, BUILD)


def test_report_digests_match_the_build(planned):
    assert [session.label for session in planned] == [label for label, _, _ in solver.items()]


def test_report_figures_within_bound_or_listed(record, planned):
    table = solver.check_figures(record, planned, LISTED)
    assert len(table) == sum(len(session.figures) for session in planned) == 44


def test_build_in_another_folder_passes(record, build_copy):
    solver.check_digests(record, build_copy)


def test_changed_copy_is_named(record, build_copy):
    edit_one_digit(flow.paths(build_copy)["extracted"])
    with pytest.raises(SolverError) as raised:
        solver.check_digests(record, build_copy)
    message = str(raised.value)
    assert "characterised copy is sky130_fd_io__top_gpiov2.extracted.spice" in message
    assert "deck" not in message and message.count(" is ") == 1
    assert message.endswith(f"run `{record.command}` again")


def test_changed_deck_is_named(record, monkeypatch):
    monkeypatch.setattr(copycheck, "BIAS_SHARES", (0.3, 0.7))
    with pytest.raises(SolverError) as raised:
        solver.check_digests(record, BUILD)
    message = str(raised.value)
    assert "deck default_pincap_PAD is" in message and "deck klu_pincap_PAD is" in message
    assert "OUT_PAD" not in message and "copy is" not in message
    assert message.endswith(f"run `{record.command}` again")


# edited reports

def edited(tmp_path, change):
    path = tmp_path / solver.REPORT
    path.write_text("\n".join(change(REPORT.read_text().splitlines())) + "\n")
    return path


def garbled_value(cells):
    return cells[:2] + ["fast ns"] + cells[3:]


def other_unit(cells):
    return cells[:2] + [cells[2].replace(" ns", " ps")] + cells[3:]


def half_digest(cells):
    return cells[:2] + [cells[2][:32] + " |"]


def short_total(lines):
    index = next(index for index, line in enumerate(lines) if line.startswith(f"| {solver.TOTAL} |"))
    return lines[:index] + [f"| {solver.TOTAL} | 1.0 | 2.0 | 3.0 |"] + lines[index + 1:]


@pytest.mark.parametrize("heading, table", [(solver.FIGURES_HEADING, "figures"),
                                            (solver.SESSIONS_HEADING, "sessions"),
                                            (committed.DIGESTS_HEADING, "input digest")])
def test_report_without_a_table_fails(tmp_path, heading, table):
    with pytest.raises(SolverError, match=rf"has no {table} table$"):
        solver.read_report(edited(tmp_path, lambda lines: without(lines, heading)))


def test_missing_report_fails(tmp_path):
    with pytest.raises(SolverError, match=r"cannot read \S+solver\.md"):
        solver.read_report(tmp_path / solver.REPORT)


def test_report_without_title_or_command_fails(tmp_path):
    with pytest.raises(SolverError, match=r"does not begin with the title '# Matrix solvers at <corner>'$"):
        solver.read_report(edited(tmp_path, lambda lines: lines[1:]))
    with pytest.raises(SolverError, match=r"names the command that made it 0 times, not once$"):
        solver.read_report(edited(tmp_path, lambda lines: without(lines, "Made by")))


GARBLED = {
    "figure not a number": (lambda lines: replace_row(lines, "disable at 0.1 ns", garbled_value),
                            r"cell_rise of disable at 0\.1 ns on Sparse 1\.3 is 'fast', not a number$"),
    "figure in another unit": (lambda lines: replace_row(lines, "disable at 0.1 ns", other_unit),
                               r"cell_rise of disable at 0\.1 ns is given in ps, not ns$"),
    "row without its bound": (lambda lines: replace_row(lines, "disable at 0.1 ns",
                                                        lambda cells: cells[:5] + cells[6:]),
                              r"figures row '\| disable at 0\.1 ns \| cell_rise \| .*' is garbled$"),
    "session row short of a cell": (short_total, r"sessions row '\| Total \| 1\.0 \| 2\.0 \| 3\.0 \|' is garbled$"),
    "short digest": (lambda lines: replace_row(lines, "characterised copy", half_digest),
                     r"input digest row '\| characterised copy \| .*' is garbled$"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_row_is_named(tmp_path, case):
    change, reason = GARBLED[case]
    path = edited(tmp_path, change)
    with pytest.raises(SolverError) as raised:
        solver.read_report(path)
    message = str(raised.value)
    assert re.search(reason, message) and message.startswith(f"{path}: ") and "\n" not in message


def test_missing_figure_fails(tmp_path, planned):
    last = planned[-1]
    path = edited(tmp_path, lambda lines: without(lines, f"| {last.label} | {last.figures[-1]} |"))
    with pytest.raises(SolverError, match=rf"{re.escape(last.figures[-1])} of {last.label} is missing on Sparse 1\.3$"):
        solver.check_figures(solver.read_report(path), planned, LISTED)


def test_missing_session_fails(tmp_path, planned):
    first = planned[0].label
    sessions = solver.SESSIONS_HEADING

    def drop_session_row(lines):
        start = lines.index(sessions)
        return lines[:start] + without(lines[start:], f"| {first} |")

    path = edited(tmp_path, drop_session_row)
    with pytest.raises(SolverError, match=rf"the sessions table lacks {first}$"):
        solver.check_figures(solver.read_report(path), planned, LISTED)


def shifted(share):
    """A change of the KLU value of a figure row by share of its default value."""
    def change(cells):
        value, unit = cells[2].split()
        return cells[:3] + [f"{float(value) * (1 + share):.9f} {unit}"] + cells[4:]
    return change


@pytest.mark.parametrize("share", [2e-4, -2e-4])
def test_report_figure_past_the_bound_fails(tmp_path, planned, share):
    label = planned[-1].label
    path = edited(tmp_path, lambda lines: replace_row(lines, label, shifted(share)))
    with pytest.raises(SolverError, match=rf"^{re.escape(str(path))}: PAD capacitance at \S+ V of {label} differs "
                                          r"by [-+]0\.0200 %"):
        solver.check_figures(solver.read_report(path), planned, LISTED)


def test_report_stands_when_a_figure_misses(tmp_path, monkeypatch, capsys):
    def simulate(planned, workers):
        expected = solver.expected_figures(planned)
        values = {name: dict.fromkeys(expected, 1.0) for name in solver.SOLVERS}
        values["klu"][expected[0]] = 1.001
        seconds = {(session.label, name): {"setup": 50.0, "analysis": 20.0}
                   for session in planned for name in solver.SOLVERS}
        return values, seconds

    monkeypatch.setattr(solver, "simulate", simulate)
    path = tmp_path / solver.REPORT
    pending = tmp_path / "pending"
    pending.write_text("# no figure listed\n")
    assert solver.main([str(path), "--out", str(BUILD), "--workers", "2", "--pending", str(pending)]) == 1
    assert "differs by +1.0000 ps" in capsys.readouterr().err
    record = solver.read_report(path)
    assert record.command.endswith(f"--out {BUILD} --workers 2")
    assert record.values["klu"][SESSION, "cell_rise"] == 1.001
