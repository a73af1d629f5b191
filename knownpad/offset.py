"""OUT to PAD split at the output driver's gate nets, at tt:25 and ff:-40, against the kit."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from knownpad import arcs, bench, corners, flow, kit, measure, ngspice, raw, reference

SLEW_NS = 0.1
LOADS_PF = (0.01, 5.0, 50.0)

# the predriver chain ends where the first finger group of the output driver starts to turn on, as its gate
# net leaves its rail by a tenth of VDDIO. the group behind strong_slow_pad (pu_h_n[1], pd_h[1]) moved first
# at tt, and the gates of the fingers on PAD crossed half of VDDIO only after PAD had crossed its own half
GATES = {
    "rise": (("xopath_q0_pu_h_n[1]", "xopath_q0_pu_h_n[2]", "xopath_q0_pu_h_n[3]"), "fall"),
    "fall": (("xopath_q0_pd_h[1]", "xopath_q0_pd_h[2]", "xopath_q0_pd_h[3]", "xopath_q0_pd_h[4]"), "rise"),
}
GATE_SHARE = 0.1


class OffsetError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    process: str
    shape: str
    loads_pf: tuple
    pad_pf: float | None = None

    def label(self):
        return f"{self.corner} ({self.process} models, {'RC edge' if self.shape == 'exp' else 'ramp'})"


def cases(kit_pad_pf, own_pad_pf):
    """The runs of the report; the last one moves the difference of PAD's capacitance out of the load."""
    moved = own_pad_pf - kit_pad_pf
    return [
        Case("tt", "tt:25", "tt", "ramp", LOADS_PF),
        Case("ff", "ff:-40", "ff", "ramp", LOADS_PF),
        Case("ff_tt_models", "ff:-40", "tt", "ramp", LOADS_PF),
        Case("ff_rc_edge", "ff:-40", "ff", "exp", (5.0,)),
        Case("ff_kit_pad", "ff:-40", "ff", "ramp", tuple(load - moved for load in LOADS_PF if load > moved),
             pad_pf=moved),
    ]


def point_entry(point, header, shape):
    values = arcs.entry(point, header)
    if shape == "exp":
        tau = point.slew_ns / math.log(4.0)
        values.update(tau_ns=f"{tau:.6g}", fall_at_ns=f"{values['fall_start']:.6g}")
    return values


def job(case, netlist, folder):
    corner = corners.parse_corners(case.corner)[0]
    pad_bench = bench.Bench.load(corner, netlist, "extracted")
    points = [arcs.Point(SLEW_NS, load) for load in case.loads_pf]
    entries = [point_entry(point, pad_bench.header, case.shape) for point in points]
    deck = pad_bench.render("offset_tran.spice.j2", process=case.process, shape=case.shape,
                            swing_in=f"{pad_bench.swing('OUT'):g}", points=entries,
                            probes=[gate for gates, _ in GATES.values() for gate in gates],
                            mode=pad_bench.mode(overrides={"OE_N": pad_bench.rail("OE_N", 0)}))
    return pad_bench, points, ngspice.Job(case.name, Path(folder) / case.name, deck, [item["raw"] for item in entries])


def edge_parts(time, vin, gates, in_mid, gate_level, edge, gate_edge, delay, after):
    """The predriver chain's part of one edge, from the input at in_mid to the first of the gate waves to
    cross gate_level, and the output stage's part, the rest of the delay."""
    start = measure.crossing(time, vin, in_mid, edge, after)
    crossings = {}
    for name, wave in gates.items():
        try:
            crossings[name] = measure.crossing(time, wave, gate_level, gate_edge, start)
        except measure.MeasureError:
            continue
    if not crossings:
        raise OffsetError(f"no gate of {', '.join(gates)} crosses {gate_level:g} V after the input")
    first = min(crossings, key=crossings.get)
    chain = crossings[first] - start
    if not 0 < chain < delay:
        raise OffsetError(f"the first gate, {first}, crosses {gate_level:g} V {chain:.4g} ns after the input, "
                          f"outside the delay of {delay:.4g} ns")
    return {"predriver_ns": chain, "stage_ns": delay - chain, "first_gate": first}


def split(path, point, pad_bench):
    """Delay, transition and the predriver chain's and output stage's parts of each edge, in ns."""
    header = pad_bench.header
    values = arcs.measure_point(path, point, pad_bench)

    # the deck quotes the bracketed node names, and the raw file holds them without quotes
    names = [gate for gates, _ in GATES.values() for gate in gates]
    waves = raw.read(path, ["v(OUT)"] + [f"v(xdut.{gate})" for gate in names])
    time = waves["time"] * 1e9
    in_mid = pad_bench.rail("OUT", 0) + pad_bench.swing("OUT") * header.input_threshold_pct_rise / 100.0
    low, high = pad_bench.rail("PAD", 0), pad_bench.rail("PAD", 1)
    levels = {"rise": low + GATE_SHARE * (high - low), "fall": high - GATE_SHARE * (high - low)}
    fall_start = arcs.timing(point, header)["fall_start"] - 0.5

    result = {}
    for edge, (gates, gate_edge) in GATES.items():
        after = arcs.START_NS - 0.5 if edge == "rise" else fall_start
        delay = values[f"cell_{edge}"]
        try:
            parts = edge_parts(time, waves["v(OUT)"], {gate: waves[f"v(xdut.{gate})"] for gate in gates}, in_mid,
                               levels[gate_edge], edge, gate_edge, delay, after)
        except (OffsetError, measure.MeasureError) as error:
            raise OffsetError(f"{path}: {error}") from None
        result[edge] = {"delay_ns": delay, "transition_ns": values[f"{edge}_transition"], **parts}
    return result


def kit_values(corner_text, load_pf):
    """The kit's OUT to PAD delay and transition of each edge at the outside load plus its PAD capacitance."""
    header_path = corners.header_file(corners.parse_corners(corner_text)[0])
    pad, read = reference.kit_reader(header_path)
    values = {}
    for edge in ("rise", "fall"):
        for kind, key in ((f"cell_{edge}", "delay_ns"), (f"{edge}_transition", "transition_ns")):
            values.setdefault(edge, {})[key] = read(kind, SLEW_NS, load_pf)
    return values, pad


def run(out, config, workers, own_pad_pf, folder=None):
    files = flow.ensure_netlists(out, config)
    _, kit_pad = kit_values("ff:-40", 0.01)
    planned = [(case, *job(case, files["extracted"], folder or Path(out) / "runs" / "offset"))
               for case in cases(kit_pad, own_pad_pf)]
    found = ngspice.run_all([item[3] for item in planned], workers)
    measured = {}
    for case, pad_bench, points, ngspice_job in planned:
        measured[case.name] = {point.load_pf: split(path, point, pad_bench)
                               for point, path in zip(points, found[ngspice_job.name])}
    return {"cases": planned, "measured": measured, "kit_pad_pf": kit_pad, "own_pad_pf": own_pad_pf}


def ratio(value, base):
    if not base > 0:
        raise OffsetError(f"cannot scale by {base!r}")
    return value / base


def report_text(result, run_name):
    measured = result["measured"]
    planned = {case.name: case for case, *_ in result["cases"]}
    lines = [
        "# OUT to PAD against the kit at ff:-40: where the offset lies",
        "",
        f"Made by `{run_name}` on the characterised copy. Each run drives OUT with a {SLEW_NS:g} ns slew. Each "
        "edge is split where the first finger group of the output driver starts to turn on, at the first of its "
        f"gate nets to leave its rail by {GATE_SHARE:.0%} of VDDIO (pull-up gates {', '.join(GATES['rise'][0])} for "
        f"the rise, pull-down gates {', '.join(GATES['fall'][0])} for the fall). The predriver chain runs from OUT "
        "at 50 % to that crossing and the output stage from there to PAD at 50 %. Kit values are read at the "
        "outside load plus the kit's PAD capacitance.",
        "",
        "| Run | Edge | Outside load (pF) | Delay (ns) | Predriver chain (ns) | Output stage (ns) | First gate "
        "| Transition (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, by_load in measured.items():
        for load, edges in by_load.items():
            for edge, values in edges.items():
                lines.append(f"| {planned[name].label()} | {edge} | {load:.4g} | {values['delay_ns']:.4f} "
                             f"| {values['predriver_ns']:.4f} | {values['stage_ns']:.4f} "
                             f"| {values['first_gate'].removeprefix('xopath_q0_')} | {values['transition_ns']:.4f} |")

    lines += ["", "From tt:25 to ff:-40, each figure of ff over the same figure of tt, beside the kit's ratio:", "",
              "| Edge | Outside load (pF) | Delay | Predriver chain | Output stage | Kit delay | Transition "
              "| Kit transition |",
              "|---|---|---|---|---|---|---|---|"]
    for load in LOADS_PF:
        kit_tt, _ = kit_values("tt:25", load)
        kit_ff, _ = kit_values("ff:-40", load)
        for edge in ("rise", "fall"):
            tt, ff = measured["tt"][load][edge], measured["ff"][load][edge]
            lines.append(
                f"| {edge} | {load:g} | {ratio(ff['delay_ns'], tt['delay_ns']):.3f} "
                f"| {ratio(ff['predriver_ns'], tt['predriver_ns']):.3f} | {ratio(ff['stage_ns'], tt['stage_ns']):.3f} "
                f"| {ratio(kit_ff[edge]['delay_ns'], kit_tt[edge]['delay_ns']):.3f} "
                f"| {ratio(ff['transition_ns'], tt['transition_ns']):.3f} "
                f"| {ratio(kit_ff[edge]['transition_ns'], kit_tt[edge]['transition_ns']):.3f} |")

    lines += ["", "Error against the kit at ff:-40, (run - kit) / kit:", "",
              "| Run | Edge | Outside load in the kit's table (pF) | Delay | Transition |", "|---|---|---|---|---|"]
    for name in ("ff", "ff_tt_models", "ff_rc_edge", "ff_kit_pad"):
        case = planned[name]
        for load, edges in measured[name].items():
            kit_load = load + (case.pad_pf or 0.0)
            kit_ff, _ = kit_values("ff:-40", kit_load)
            for edge, values in edges.items():
                delay = (values["delay_ns"] - kit_ff[edge]["delay_ns"]) / kit_ff[edge]["delay_ns"] * 100
                slew = (values["transition_ns"] - kit_ff[edge]["transition_ns"]) / kit_ff[edge]["transition_ns"] * 100
                lines.append(f"| {case.label()} | {edge} | {kit_load:.4g} | {delay:+.2f} % | {slew:+.2f} % |")
    lines += ["", "## What the runs showed", ""] + findings(result)
    lines += ["", f"The kit's PAD capacitance at ff:-40 is {result['kit_pad_pf']:.4g} pF and the project's "
              f"{result['own_pad_pf']:.4g} pF. The run with the kit's PAD capacitance places the outside load less "
              f"their difference, so that its net total equals the kit's index at the same outside load."]
    return "\n".join(lines) + "\n"


def spread(values, digits=2):
    return f"{min(values):.{digits}f} to {max(values):.{digits}f}"


def kit_error(values, kit_values):
    return (values["delay_ns"] - kit_values["delay_ns"]) / kit_values["delay_ns"] * 100


def findings(result):
    """One sentence a candidate cause, each figure taken from the runs above."""
    measured = result["measured"]
    planned = {case.name: case for case, *_ in result["cases"]}
    tt, ff = measured["tt"], measured["ff"]
    edges = ("rise", "fall")
    chain = {edge: [ff[load][edge]["predriver_ns"] / tt[load][edge]["predriver_ns"] for load in LOADS_PF]
             for edge in edges}
    stage = {edge: [ff[load][edge]["stage_ns"] / tt[load][edge]["stage_ns"] for load in LOADS_PF] for edge in edges}
    kit_ratio = {edge: [] for edge in edges}
    for load in LOADS_PF:
        kit_tt, kit_ff = kit_values("tt:25", load)[0], kit_values("ff:-40", load)[0]
        for edge in edges:
            kit_ratio[edge].append(kit_ff[edge]["delay_ns"] / kit_tt[edge]["delay_ns"])
    models = [(measured["ff_tt_models"][load][edge]["delay_ns"] - ff[load][edge]["delay_ns"])
              / ff[load][edge]["delay_ns"] * 100 for load in LOADS_PF for edge in ("rise", "fall")]
    waveform = [(values["delay_ns"] - ff[load][edge]["delay_ns"]) / ff[load][edge]["delay_ns"] * 100
                for load, by_edge in measured["ff_rc_edge"].items() for edge, values in by_edge.items()]
    moved = planned["ff_kit_pad"].pad_pf
    pad = []
    for load, by_edge in measured["ff_kit_pad"].items():
        kit_ff = kit_values("ff:-40", load + moved)[0]
        same = min(ff, key=lambda other: abs(other - (load + moved)))
        pad += [kit_error(ff[same][edge], kit_ff[edge]) - kit_error(values, kit_ff[edge])
                for edge, values in by_edge.items()]
    return [
        "- Scaling from tt:25 to ff:-40, as ff time over tt time: "
        + "; ".join(f"on the {edge}, the predriver chain {spread(chain[edge])}, the output stage {spread(stage[edge])} "
                    f"and the kit's whole delay {spread(kit_ratio[edge])}" for edge in edges) + ".",
        f"- Model section: the tt section at the ff supplies and temperature changes the delays by "
        f"{spread(models, 1)} % against the ff section.",
        f"- Input waveform: an RC edge of the same 20 to 80 % time changes the delays by {spread(waveform, 1)} %.",
        f"- PAD capacitance: with the difference of {moved:.3g} pF taken out of the load, the delay errors "
        f"against the kit fall by {spread(pad, 1)} points.",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knownpad.offset")
    parser.add_argument("report", type=Path)
    parser.add_argument("--liberty", type=Path, default=Path("lib/knownpad__top_gpiov2_ff_n40.lib"),
                        help="the project's Liberty at ff:-40, for the capacitance of PAD")
    parser.add_argument("--out", default=Path("build"), type=Path)
    parser.add_argument("--config", default=Path("signoff/knownpad.toml"), type=Path)
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        pad = kit.read_header(args.liberty).pins["PAD"].capacitance
        result = run(args.out, args.config, args.workers, pad)
        run_name = f"python -m knownpad.offset {args.report} --liberty {args.liberty}"
        args.report.write_text(report_text(result, run_name))
        (args.report.with_suffix(".json")).write_text(json.dumps(
            {name: {f"{load:g}": edges for load, edges in by_load.items()}
             for name, by_load in result["measured"].items()}, indent=1))
    except (*flow.FLOW_ERRORS, OffsetError) as error:
        print(f"knownpad offset: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
