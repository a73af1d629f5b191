"""One RC net as SPEF around stand-in cells, and OpenSTA's pi model of it from report_dcalc."""

import math
import re
import shutil
import subprocess
from pathlib import Path

from knownpad.moments import GROUND, PiModel

GENERATOR = "knownpad.spef"
CELLS = Path(__file__).with_name("templates") / "net_cells.lib"
INPUT = "in"
SLEW_NS = 0.1
TIMEOUT_S = 120

PI_LINE = re.compile(r"^Pi model (.*)$", re.M)
PI_VALUES = re.compile(r"C2=(\S+) Rpi=(\S+) C1=([^\s,]+),")


class SpefError(Exception):
    pass


def spef_name(name):
    return re.sub(r"([^A-Za-z0-9_])", r"\\\1", name)


def verilog_name(name):
    return f"\\{name} "


def module_name(name):
    return "net_" + re.sub(r"\W", "_", name)


def node_names(net):
    """SPEF names of the net's nodes: the driver and sink pins, then the other nodes in order of appearance."""
    names = {net.drive: "drv:Z"}
    names.update({sink: f"snk{number}:A" for number, sink in enumerate(net.sinks, 1)})
    seen = [node for first, second, _ in net.resistors + net.capacitors for node in (first, second)]
    others = [node for node in dict.fromkeys(seen) if node not in names and node not in GROUND]
    names.update({node: f"{spef_name(net.name)}:{number}" for number, node in enumerate(others, 1)})
    return names


def spef_text(net):
    names = node_names(net)
    capacitors = []
    for number, (first, second, farads) in enumerate(net.capacitors, 1):
        ends = " ".join(names[node] for node in (first, second) if node not in GROUND)
        capacitors.append(f"{number} {ends} {farads * 1e12:.9g}")
    resistors = [f"{number} {names[first]} {names[second]} {ohms / 1e3:.9g}"
                 for number, (first, second, ohms) in enumerate(net.resistors, 1)]
    sinks = [f"*I snk{number}:A I" for number in range(1, len(net.sinks) + 1)]
    lines = [
        f"// net {net.name}, written by {GENERATOR}",
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{module_name(net.name)}"',
        '*DATE ""',
        '*VENDOR "knownpad"',
        f'*PROGRAM "{GENERATOR}"',
        '*VERSION ""',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 KOHM",
        "*L_UNIT 1 HENRY",
        "",
        f"*D_NET {spef_name(net.name)} {net.total_capacitance * 1e12:.9g}",
        "*CONN",
        "*I drv:Z O",
        *sinks,
        "*CAP",
        *capacitors,
        "*RES",
        *resistors,
        "*END",
    ]
    return "\n".join(lines) + "\n"


def verilog_text(net):
    wire = verilog_name(net.name)
    sinks = [f"  SNK snk{number} (.A({wire}));" for number in range(1, len(net.sinks) + 1)]
    lines = [
        f"// net {net.name}, written by {GENERATOR}",
        f"module {module_name(net.name)} ({INPUT});",
        f"  input {INPUT};",
        f"  wire {wire};",
        f"  DRV drv (.A({INPUT}), .Z({wire}));",
        *sinks,
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def file_stem(name):
    return re.sub(r"\W", "_", name)


def write(net, folder):
    """The net's SPEF, its Verilog and the stand-in cells' Liberty in folder, in that order."""
    if net.name == INPUT:
        raise SpefError(f"net {net.name} has the name of the design's input port")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = file_stem(net.name)
    spef, verilog, liberty = folder / f"{stem}.spef", folder / f"{stem}.v", folder / CELLS.name
    spef.write_text(spef_text(net))
    verilog.write_text(verilog_text(net))
    liberty.write_text(f"/* stand-in cells, written by {GENERATOR} from {CELLS.name} */\n" + CELLS.read_text())
    return spef, verilog, liberty


def parse_report(text, log):
    """The pi model of report_dcalc's rise and fall lines, which must agree, in F and ohm."""
    lines = PI_LINE.findall(text)
    if len(lines) != 2:
        raise SpefError(f"{log} holds {len(lines)} Pi model lines, not one for rise and one for fall")
    if lines[0] != lines[1]:
        raise SpefError(f"{log}: the rise and fall Pi model lines disagree ({lines[0]} against {lines[1]})")
    found = PI_VALUES.match(lines[0])
    try:
        values = [float(value) for value in found.groups()] if found else []
    except ValueError:
        values = []
    if len(values) != 3 or not all(math.isfinite(value) for value in values):
        raise SpefError(f"{log}: Pi model line {lines[0]!r} does not parse")
    c_near, r_pi, c_far = values
    return PiModel(c_near * 1e-12, r_pi * 1e3, c_far * 1e-12)


def sta_reduction(folder, spef, verilog, liberty):
    """OpenSTA's pi model of the net in spef, in F and ohm; C2 of report_dcalc is the near capacitance."""
    folder = Path(folder)
    log = folder / "sta.log"
    module = re.search(r"^module\s+(\S+)", Path(verilog).read_text(), re.M)
    if module is None:
        raise SpefError(f"{verilog} holds no module")
    script = (
        f"read_liberty {{{Path(liberty).resolve()}}}\n"
        f"read_verilog {{{Path(verilog).resolve()}}}\n"
        f"link_design {{{module.group(1)}}}\n"
        f"read_spef {{{Path(spef).resolve()}}}\n"
        f"set_input_transition {SLEW_NS} [get_ports {INPUT}]\n"
        "set_cmd_units -capacitance pF -resistance kOhm -time ns\n"
        "report_dcalc -from drv/A -to drv/Z -digits 8\n")
    return parse_report(run_sta(folder, script), log)


def run_sta(folder, script):
    """OpenSTA's output of a Tcl script run in folder; any warning or error fails, and the output is kept in sta.log."""
    folder = Path(folder)
    log = folder / "sta.log"
    (folder / "script.tcl").write_text(script)
    program = shutil.which("sta")
    if program is None:
        raise SpefError(f"sta is not on PATH, so {log} was not written")
    try:
        done = subprocess.run([program, "-no_init", "-no_splash", "-exit", "script.tcl"], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        log.write_text(f"sta ran past {TIMEOUT_S} s and was stopped\n")
        raise SpefError(f"sta ran past {TIMEOUT_S} s; see {log}") from None
    log.write_text(done.stdout)

    if done.returncode != 0:
        raise SpefError(f"sta exited with status {done.returncode}; see {log}")
    complaints = [line.strip() for line in done.stdout.splitlines() if re.match(r"\s*(warning|error)\b", line, re.I)]
    if complaints:
        raise SpefError(f"sta reported {complaints[0]!r}; see {log}")
    return done.stdout
