"""The command flows: netlists, characterisation, Liberty and the kit comparison."""

import json
import shutil
import subprocess
from pathlib import Path

from knownpad import (arcs, bench, characterised, corners, cv, diffusion, gatenet, junction, kit, ladder, liberty,
                      measure, moments, netlist, ngspice, pincap, raw, reference, spef, tables)

FLOW_ERRORS = (kit.KitError, tables.TableError, netlist.NetlistError, bench.BenchError, ngspice.SimulationError,
               raw.RawError, measure.MeasureError, arcs.ArcError, pincap.PinCapError,
               liberty.LibertyError, reference.ComparisonError, cv.CvError, junction.JunctionError,
               diffusion.DiffusionError, moments.ReduceError, spef.SpefError, ladder.LadderError,
               gatenet.GateNetError, OSError)

# seed grids; "full" gains points between seeds until interpolation holds. "sample" is the CI sample,
# whose pin capacitances are read at the two rails only to keep CI within its budget
GRIDS = {
    "full": {"slews": [0.02, 0.4, 1.5], "loads": [0.01, 1.0, 5.0, 20.0, 50.0], "rounds": 3, "bias_step": 0.1},
    "sample": {"slews": [0.1, 1.0], "loads": [1.0, 10.0], "rounds": 0, "bias_step": 5.0},
}
COMPARE_SLEW_NS = 0.1
COMPARE_LOADS_PF = [0.01, 0.1, 0.5, 1.0, 5.0, 20.0, 50.0]


def paths(out):
    folder = Path(out) / "netlist"
    return {
        "schematic": folder / f"{kit.PAD}.spice",
        "plain": folder / f"{kit.PAD}.plain.spice",
        "extracted": folder / f"{kit.PAD}.extracted.spice",
        "unreduced": folder / f"{kit.PAD}.unreduced.spice",
        "extraction": Path(out) / "extracted" / f"{kit.PAD}.spice",
    }


def build_netlists(out, config, workers=1):
    files = paths(out)
    files["schematic"].parent.mkdir(parents=True, exist_ok=True)
    text = netlist.schematic()
    files["schematic"].write_text(text)
    files["plain"].write_text(netlist.plain(text))
    print(f"wrote {files['schematic']} and {files['plain']}")

    # the sign-off command matches layout and schematic and writes the flat extraction
    command = ["signoff", "extract", str(config), kit.PAD, "--to", str(files["extraction"].parent)]
    if shutil.which("signoff") is None:
        raise OSError("signoff is not on PATH; the extraction needs it")
    print("running " + " ".join(command))
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not files["extraction"].is_file():
        reason = (done.stdout + done.stderr).strip().splitlines()
        raise netlist.NetlistError(f"signoff extract failed: {reason[-1] if reason else done.returncode}")
    unreduced = netlist.extracted(files["extraction"].read_text(), files["extraction"].name)
    files["unreduced"].write_text(unreduced)
    print(f"wrote {files['unreduced']}")

    # the characterised copy: ties shorted by their resistance at every corner, then parallel devices merged
    ties = [characterised.tie_geometry(item) for item in characterised.ties(characterised.parse(unreduced))]
    ohms = characterised.tie_resistances(ties, Path(out) / "runs" / "ties", workers)
    reduced, counts = characterised.reduce(unreduced, ohms)
    files["extracted"].write_text(characterised.write(reduced, characterised.header(counts, files["extraction"].name)))
    print(f"wrote {files['extracted']}: {counts.mos_before} to {counts.mos_after} MOS instances, "
          f"{counts.ties_shorted} of {counts.ties} ties shorted")
    return files


def ensure_netlists(out, config):
    files = paths(out)
    if not all(files[key].is_file() for key in ("schematic", "plain", "extracted", "unreduced")):
        return build_netlists(out, config)
    return files


def rest_levels(pad_bench):
    levels = pad_bench.mode()
    levels["OUT"] = pad_bench.rail("OUT", 0)
    levels["OE_N"] = pad_bench.rail("OE_N", 1)
    levels["PAD"] = pad_bench.rail("PAD", 0)
    return levels


def capacitance_pins(directions):
    pins = [name for name, direction in directions.items() if direction == "input"]
    return pins + ["PAD"]


def cv_sweeps(corner, pins, out, config, workers, folder):
    """The capacitance of each pin against its bias, on the characterised copy and on its receiver cut."""
    files = ensure_netlists(out, config)
    pad_bench = bench.Bench.load(corner, files["extracted"], "extracted")
    if pins == ["all"]:
        pins = [pin for pin in capacitance_pins(liberty.pininfo(files["schematic"])) if pin not in pad_bench.supplies]
    supplies = [pin for pin in pins if pin in pad_bench.supplies]
    if supplies or not pins:
        raise cv.CvError(f"cv sweeps signal pins, not {', '.join(supplies) or 'an empty list'}")
    extraction = characterised.parse(files["extracted"].read_text())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # each pin has a cut of its own, because a cut gate changes the state that other pins' sweeps need
    groups = [("full", pad_bench, pins, workers)]
    for pin in pins:
        cut, moved = cv.cut_receivers(extraction, {pin: pad_bench.rail_pin(pin, 0)})
        cut_path = folder / f"{kit.PAD}.receiver_cut_{bench.node(pin)}.spice"
        cut_path.write_text(characterised.write(cut, [
            f"receiver cut of {pin}, written by knownpad.cv from {files['extracted'].name}: {moved} gates on the "
            f"side of {pin} moved to {pad_bench.rail_pin(pin, 0)}"]))
        groups.append((f"cut_{bench.node(pin)}", bench.Bench.load(corner, cut_path, "extracted"), [pin], 1))
    planned = cv.jobs(groups, workers, folder, rest_levels(pad_bench))
    ngspice.run_all([job for _, _, job in planned], workers)

    # a pin whose points cannot be read or fitted is kept as an error, so the other pins are still reported
    results = {}
    for pin in pins:
        try:
            found = cv.geometry(extraction, cv.pin_side(extraction, pin))
            result = cv.analyse(pin, pad_bench.rail(pin, 0), pad_bench.rail(pin, 1), cv.curve(planned, "full", pin),
                                cv.curve(planned, f"cut_{bench.node(pin)}", pin), found)
            result["model"] = cv.model_parts(found, corner.temp)
        except (raw.RawError, pincap.PinCapError, measure.MeasureError, junction.JunctionError, cv.CvError,
                diffusion.DiffusionError) as error:
            result = {"pin": pin, "error": str(error)}
        result.update(corner=f"{corner.process}:{corner.temp:g}", netlist=files["extracted"].name)
        results[pin] = result
    return results


def cv_run(corner, pins, out, config, workers, to, summary=None):
    """knownpad cv: write each pin's law, plot and report; returns the pins whose checks miss."""
    labels = ",".join(pins)
    run_name = f"knownpad cv --pad {kit.PAD} --pin {labels} --state hiz --corner {corner.process} --temp {corner.temp:g}"
    results = cv_sweeps(corner, pins, out, config, workers, Path(out) / "runs" / f"cv_{corner.process}_{corner.temp:g}")
    missed = {}
    for pin, result in results.items():
        if "error" in result:
            print(f"{pin}: {result['error']}")
            missed[pin] = cv.misses(result)
            continue
        path = cv.write_outputs(result, to, run_name, corner)
        checks = result["checks"]
        print(f"{pin}: {result['average_ff'] / 1e3:.5g} pF over the swing; unseen {checks['unseen']['error_ff']:+.3g} "
              f"of {checks['unseen']['allowed_ff']:.3g} fF, swing {checks['swing']['error_ff']:+.3g} of "
              f"{checks['swing']['allowed_ff']:.3g} fF; wrote {path}")
        if cv.misses(result):
            missed[pin] = cv.misses(result)
    if summary:
        Path(summary).parent.mkdir(parents=True, exist_ok=True)
        Path(summary).write_text("\n".join(cv.summary_lines(results, run_name, corner)) + "\n")
        print(f"wrote {summary}")
    return results, missed


def write_liberty(chosen, grid_name, out, lib_dir, workers, config, reports="reports"):
    files = ensure_netlists(out, config)
    directions = liberty.pininfo(files["schematic"])
    grid_settings = GRIDS[grid_name]
    left_out = []
    for corner in chosen:
        label = liberty.library_name(corner)
        runs = Path(out) / "runs" / f"{label}_{grid_name}"
        pad_bench = bench.Bench.load(corner, files["extracted"], "extracted")
        supplies = kit.supplies(pad_bench.header)
        pins = [pin for pin in capacitance_pins(directions) if pin not in supplies]

        inputs = [pin for pin in pins if pin != "PAD"]
        print(f"{label}: pin capacitance of {len(inputs)} inputs")
        capacitances = pincap.simulate(pad_bench, inputs, workers, runs / "pincap", rest_levels(pad_bench),
                                      grid_settings["bias_step"])

        # PAD's capacitance is the bias average of its law, which must meet its own checks
        print(f"{label}: PAD against its bias")
        swept = cv_sweeps(corner, ["PAD"], out, config, workers, runs / "cv")["PAD"]
        if "error" in swept:
            raise cv.CvError(f"{label}: PAD: {swept['error']}")
        cv.write_outputs(swept, runs / "cv", f"knownpad liberty --corners {corner.process}:{corner.temp:g}", corner)
        if cv.misses(swept):
            raise cv.CvError(f"{label}: PAD misses its {' and '.join(cv.misses(swept))} check; see {runs / 'cv'}")
        capacitances["PAD"] = {"capacitance_pf": swept["average_ff"] / 1e3, "bias_v": swept["bias_v"],
                               "values_pf": [value / 1e3 for value in swept["full_ff"]], "cv": swept}

        print(f"{label}: OUT to PAD on the {grid_name} grid")
        grid, probes = arcs.characterise(pad_bench, grid_settings["slews"], grid_settings["loads"], workers,
                                         runs / "arcs", grid_settings["rounds"])

        record = {
            "corner": f"{corner.process}:{corner.temp:g}", "grid": grid_name, "netlist": str(files["extracted"]),
            "slews": grid.slews, "loads": grid.loads, "capacitance_pf": capacitances,
            "grid_points": [{"slew_ns": p.slew_ns, "load_pf": p.load_pf, **v} for p, v in grid.values.items()],
            "probes": [{"slew_ns": p.slew_ns, "load_pf": p.load_pf, **v} for p, v in probes.items()],
        }
        (runs / "record.json").write_text(json.dumps(record, indent=1))
        print(f"wrote {runs / 'record.json'}")

        # a corner that misses the kit is left out, and the corners after it are still characterised
        try:
            render_record(runs / "record.json", lib_dir, reports, config, out)
        except reference.ComparisonError as error:
            print(f"{label}: {error}")
            left_out.append(str(error))
    if left_out:
        raise reference.ComparisonError("; ".join(left_out))


def points_of(entries):
    return {arcs.Point(entry["slew_ns"], entry["load_pf"]): {kind: entry[kind] for kind in arcs.KINDS}
            for entry in entries}


def render_record(record_path, lib_dir, reports, config, out, left_out=None):
    """Write the Liberty (and, for a refined grid, its report) from the measured values of one run."""
    record = json.loads(Path(record_path).read_text())
    files = ensure_netlists(out, config)
    corner = corners.parse_corners(record["corner"])[0]
    header = kit.read_header(corners.header_file(corner))
    grid = arcs.Grid(record["slews"], record["loads"], points_of(record["grid_points"]))
    probes = points_of(record["probes"])
    capacitances = record["capacitance_pf"]
    text = liberty.render(corner, header, Path(record["netlist"]), "extracted",
                          liberty.pininfo(files["schematic"]),
                          {pin: value["capacitance_pf"] for pin, value in capacitances.items()},
                          grid, liberty.lef_area())
    # a comparable corner of the full grid is judged against the kit before it joins the library. the CI
    # sample's grid does not reach the comparison's loads and is no part of the library
    staged = Path(left_out or Path(out) / "left_out") / liberty.file_name(corner)
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(text)
    if record["grid"] == "full":
        judged = kit_judgement(corner, staged)
    else:
        judged = {"within": True, "compared": False, "reason": f"the {record['grid']} grid is no part of the library"}
    library_file = Path(lib_dir) / liberty.file_name(corner)
    target = library_file if judged["within"] else staged
    if judged["within"]:
        target.parent.mkdir(parents=True, exist_ok=True)
        staged.replace(target)
    else:
        # an earlier file of the corner would stand in the library for the one that missed
        library_file.unlink(missing_ok=True)
    print(f"wrote {target}")
    if probes:
        report = Path(reports) / f"liberty-{corner.process}.md"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(liberty_report(corner, record["grid"], target, grid, probes, capacitances, header, judged))
        print(f"wrote {report}")
    if not judged["within"]:
        raise reference.ComparisonError(
            f"{corner.process}:{corner.temp:g}: median error against the kit is {judged['median_pct']:.3g} %, above "
            f"{judged['bound_pct']:g} %, so its Liberty is left out of {lib_dir} and written to {staged}")
    return target


def kit_judgement(corner, lib_path):
    """The median error of a written Liberty against the kit's tables, where the kit has the corner."""
    comparable, reason = corners.comparable(corner)
    if not comparable:
        return {"within": True, "compared": False, "reason": reason}
    rows = reference.compare(reference.liberty_records(lib_path, COMPARE_SLEW_NS, COMPARE_LOADS_PF),
                             corners.header_file(corner), bench.MODE_WHEN)
    bound = reference.BOUNDS_PCT["extracted"]
    try:
        reference.gate(rows, bound)
        within = True
    except reference.ComparisonError:
        within = False
    return {"within": within, "compared": True, "median_pct": reference.median_error(rows, "extracted"),
            "bound_pct": bound, "header": corners.header_file(corner).name}


def probe_errors(grid, probes):
    """Worst interpolation error of the final probes, per table, in percent and in ps."""
    worst = {}
    for kind in arcs.KINDS:
        table = grid.lookup(kind)
        errors = []
        for point, values in probes.items():
            estimate = tables.interpolate(table, point.slew_ns, point.load_pf)
            errors.append((abs(estimate - values[kind]) / values[kind] * 100.0,
                           abs(estimate - values[kind]) * 1000.0, point))
        worst[kind] = max(errors, key=lambda item: item[0])
    return worst


def liberty_report(corner, grid_name, target, grid, probes, capacitances, header, judged):
    label = f"{corner.process}:{corner.temp:g}"
    lines = [
        f"# Liberty at {label}",
        "",
        f"Made by `knownpad liberty --pad {kit.PAD} --corners {label}` ({grid_name} grid) on the extracted "
        f"netlist, written to {target}. The load index below is the outside load; the file's index_2 adds "
        f"the PAD capacitance of {capacitances['PAD']['capacitance_pf']:.4g} pF.",
        "",
        kit_sentence(judged, target),
        "",
        "| Axis | Points |",
        "|---|---|",
        f"| input slew (ns) | {', '.join(f'{value:g}' for value in grid.slews)} |",
        f"| outside load (pF) | {', '.join(f'{value:g}' for value in grid.loads)} |",
        "",
        f"The last round simulated {len(probes)} points between grid points, none of which the grid "
        "interpolates worse than half of 5 % or 2 ps. The worst of them per table:",
        "",
        "| Table | Error | Slew (ns) | Outside load (pF) |",
        "|---|---|---|---|",
    ]
    for kind, (percent, picoseconds, point) in probe_errors(grid, probes).items():
        lines.append(f"| {kind} | {percent:.2f} % ({picoseconds:.1f} ps) | {point.slew_ns:g} | {point.load_pf:g} |")
    lines += ["", "Pin capacitance, the average over the pin's swing, with the kit header's value for reference:",
              "", "| Pin | Capacitance (pF) | Kit header (pF) |", "|---|---|---|"]
    for pin, values in sorted(capacitances.items()):
        entry = header.pins.get(pin)
        kit_value = f"{entry.capacitance:.4g}" if entry is not None and entry.capacitance is not None else "none"
        lines.append(f"| {pin} | {values['capacitance_pf']:.4g} | {kit_value} |")
    checks = capacitances["PAD"]["cv"]["checks"]
    lines += ["", f"PAD's value is the bias average of its junction law and its measured receiver term "
              f"(knownpad cv, written beside the run's record). The law misses the receiver cut at unseen points by "
              f"at most {checks['unseen']['error_ff']:+.3g} fF ({checks['unseen']['allowed_ff']:.3g} fF allowed), and "
              f"the average differs from the charge over the swing by {checks['swing']['error_ff']:+.3g} fF "
              f"({checks['swing']['allowed_ff']:.3g} fF allowed)."]
    return "\n".join(lines) + "\n"


def kit_sentence(judged, target):
    if not judged["compared"]:
        return f"The tables are not compared with the kit's, because {judged['reason']}."
    bound = f"the {judged['bound_pct']:g} % bound"
    verdict = (f"within {bound}" if judged["within"]
               else f"above {bound}, so this file is left out of the library and was written to {target} alone")
    return (f"Read at a {COMPARE_SLEW_NS:g} ns slew and the outside loads "
            f"{', '.join(f'{load:g}' for load in COMPARE_LOADS_PF)} pF, each plus the PAD capacitance of its own file, "
            f"the tables differ from the kit's ({judged['header']}) by a median of {judged['median_pct']:.2f} %, "
            f"{verdict}.")


def compare(corner, out, reports, workers, config):
    # choose the header first, so a corner without one stops before any run
    corners.header_file(corner)
    files = ensure_netlists(out, config)
    records = []
    for netlist_class in ("extracted", "plain"):
        pad_bench = bench.Bench.load(corner, files[netlist_class], netlist_class)
        points = [arcs.Point(COMPARE_SLEW_NS, load) for load in COMPARE_LOADS_PF]
        folder = compare_folder(out, corner) / netlist_class
        values = arcs.simulate(pad_bench, points, workers, folder)
        for point, measured in values.items():
            for kind, value in measured.items():
                records.append(reference.Record(netlist_class, point.load_pf, point.slew_ns, kind, value))

    # the measured values are kept before the kit is read, so a comparison that stops can be redone
    record_path = compare_folder(out, corner) / "record.json"
    write_compare_record(record_path, corner, files, records)
    print(f"wrote {record_path}")
    compare_record(record_path, reports, f"knownpad compare --corner {corner.process}:{corner.temp:g}")


def compare_folder(out, corner):
    return Path(out) / "runs" / f"compare_{corner.process}_{corner.temp:g}"


def write_compare_record(path, corner, files, records):
    record = {
        "corner": f"{corner.process}:{corner.temp:g}",
        "netlists": {name: str(files[name]) for name in ("extracted", "plain")},
        "records": [{"netlist_class": item.netlist_class, "load_pf": item.load_pf, "slew_ns": item.slew_ns,
                     "kind": item.kind, "value_ns": item.value_ns} for item in records],
    }
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(record, indent=1))


def read_compare_record(path):
    """The corner and the checked measured records of a compare run."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise reference.ComparisonError(f"compare record {path} not found") from None
    except OSError as error:
        raise reference.ComparisonError(f"cannot read compare record {path}: {error.strerror}") from None
    except ValueError as error:
        raise reference.ComparisonError(f"compare record {path} is not JSON ({error})") from None
    if not isinstance(record, dict):
        raise reference.ComparisonError(f"compare record {path} is not a JSON object")
    if not isinstance(record.get("corner"), str):
        raise reference.ComparisonError(f"compare record {path} names no corner")
    if not isinstance(record.get("records"), list):
        raise reference.ComparisonError(f"compare record {path} has no list of records")
    try:
        found = corners.parse_corners(record["corner"])
        if len(found) != 1:
            raise reference.ComparisonError(f"corner {record['corner']!r} is not one corner")
        return found[0], reference.checked_records(record["records"])
    except (kit.KitError, reference.ComparisonError) as error:
        raise reference.ComparisonError(f"compare record {path}: {error}") from None


def compare_record(record_path, reports, run_name=None, corner=None):
    """The kit comparison and its report from the measured values of a compare run, whose corner must be the
    given one if any."""
    found, records = read_compare_record(record_path)
    if corner is not None and corner != found:
        raise reference.ComparisonError(f"compare record {record_path} is of corner {found.process}:{found.temp:g}, "
                                        f"not {corner.process}:{corner.temp:g}")
    corner = found
    classes = list(reference.BOUNDS_PCT)
    records = sorted(records, key=lambda item: (classes.index(item.netlist_class), item.slew_ns, item.load_pf,
                                                arcs.KINDS.index(item.kind)))
    rows = reference.compare(records, corners.header_file(corner), bench.MODE_WHEN)
    name = f"kit-comparison-{corner.process}"
    Path(reports).mkdir(parents=True, exist_ok=True)
    run_name = run_name or f"knownpad compare --corner {corner.process}:{corner.temp:g} --from-record {record_path}"
    reference.write_csv(rows, Path(reports) / f"{name}.csv")
    reference.write_histogram_png(rows, Path(reports) / f"{name}.png")
    reference.write_report_md(rows, Path(reports) / f"{name}.md", run_name)
    print(f"wrote {Path(reports) / name}.md, .csv and .png")
    reference.gate(rows)
    return rows


# the pull is taken out of the arcs by this resistance rather than removed, so one netlist serves both runs
PULL_OFF_OHM = 1e15


def float_timing(pull_ohm):
    expected_ns = pull_ohm * 3e-12 * 1e9
    back_ns = 1.0 + 5 * expected_ns
    return {"ohm": f"{pull_ohm:g}", "back_ns": f"{back_ns:.6g}", "back_end_ns": f"{back_ns + 0.01:.6g}",
            "step_ns": f"{expected_ns / 50:.4g}", "stop_ns": f"{2 * back_ns:.6g}", "back": back_ns}


def float_values(path, back_ns, low, high):
    waves = raw.read(path, ["v(pull)", "v(pad)", "v(tie_hi_esd)", "v(tie_lo_esd)"])
    time = waves["time"] * 1e9
    swing = high - low
    result = {}
    for edge, start, share_63, share_90 in (("rise", 1.0, 0.632, 0.9), ("fall", back_ns, 0.368, 0.1)):
        tau = measure.crossing(time, waves["v(pad)"], low + share_63 * swing, edge, after=start) - start
        settle = measure.crossing(time, waves["v(pad)"], low + share_90 * swing, edge, after=start) - start
        result[edge] = {"tau_ns": tau, "within_10pct_ns": settle}

    # the tie outputs are constant, so the run also shows where they sit while PAD moves
    for pin in ("TIE_HI_ESD", "TIE_LO_ESD"):
        wave = waves[f"v({pin.lower()})"]
        result[pin] = {"min_v": float(wave.min()), "max_v": float(wave.max())}
    return result


def own_job(corner, points, pull_ohm, out, config, folder=None):
    """The float run (none if pull_ohm is None) and the OUT to PAD points of one corner as one ngspice session.

    Returns the job and a reader that takes the job's raw files to the float values, or None, and the
    measured values of each point; the job is None when there is nothing to run.
    """
    files = ensure_netlists(out, config)
    pad_bench = bench.Bench.load(corner, files["extracted"], "extracted")
    low, high = pad_bench.rail("PAD", 0), pad_bench.rail("PAD", 1)
    pull = None if pull_ohm is None else float_timing(pull_ohm)
    entries = [arcs.entry(point, pad_bench.header) for point in points]
    expect = (["float.raw"] if pull else []) + [entry["raw"] for entry in entries]
    if not expect:
        return None, lambda found: (None, {})

    deck = pad_bench.render("own_tran.spice.j2", mode=pad_bench.mode(), low=f"{low:g}", high=f"{high:g}",
                            oe_n_low=f"{pad_bench.rail('OE_N', 0):g}", oe_n_high=f"{pad_bench.rail('OE_N', 1):g}",
                            off_ohm=f"{PULL_OFF_OHM:g}", swing_in=f"{pad_bench.swing('OUT'):g}",
                            pull=pull, points=entries)
    folder = Path(folder) if folder else Path(out) / "runs" / f"own_{corner.process}_{corner.temp:g}"
    name = f"own_{corner.process}_{corner.temp:g}"

    def read(found):
        found = list(found)
        floated = float_values(found.pop(0), pull["back"], low, high) if pull else None
        return floated, {point: arcs.measure_point(path, point, pad_bench) for point, path in zip(points, found)}

    return ngspice.Job(name, folder, deck, expect), read


def own_session(corner, points, pull_ohm, out, config, folder=None):
    """The float run and the OUT to PAD points of one corner in one ngspice session; see own_job."""
    job, read = own_job(corner, points, pull_ohm, out, config, folder)
    return read(ngspice.run(job) if job else [])


def own_sessions(requests, out, config, workers, folder):
    """Each corner's own session, side by side: requests maps a corner to its points and pull."""
    planned = {}
    for corner, (points, pull_ohm) in requests.items():
        planned[corner] = own_job(corner, points, pull_ohm, out, config,
                                  Path(folder) / f"own_{corner.process}_{corner.temp:g}")
    found = ngspice.run_all([job for job, _ in planned.values() if job], workers)
    return {corner: read(found[job.name] if job else []) for corner, (job, read) in planned.items()}


def float_constant(corner, pull_ohm, out, reports, config):
    """Time constant of a three-stated PAD pulled to each rail, the figure behind the logic check's step."""
    files = ensure_netlists(out, config)
    pad_bench = bench.Bench.load(corner, files["extracted"], "extracted")
    low, high = pad_bench.rail("PAD", 0), pad_bench.rail("PAD", 1)
    folder = Path(out) / "runs" / f"float_{corner.process}_{corner.temp:g}"
    result, _ = own_session(corner, [], pull_ohm, out, config, folder)

    name = f"float-{corner.process}"
    Path(reports).mkdir(parents=True, exist_ok=True)
    lines = [
        f"# Three-stated PAD against a pull at {corner.process}:{corner.temp:g}",
        "",
        f"PAD is three-stated (OE_N = 1, OUT = 0, the mode pins at their levels) and pulled through {pull_ohm:g} ohm "
        f"to a source that steps from {low:g} V to {high:g} V and back. Made by "
        f"`knownpad float --corner {corner.process}:{corner.temp:g} --pull-ohm {pull_ohm:g}` "
        f"on {files['extracted'].name}.",
        "",
        "| Edge | Time constant (63 %) | Within 10 % of the rail |",
        "|---|---|---|",
    ]
    for edge in ("rise", "fall"):
        values = result[edge]
        lines.append(f"| {edge} | {values['tau_ns']:.1f} ns | {values['within_10pct_ns']:.1f} ns |")
    lines += ["", "| Tie output | Lowest | Highest |", "|---|---|---|"]
    for pin in ("TIE_HI_ESD", "TIE_LO_ESD"):
        lines.append(f"| {pin} | {result[pin]['min_v']:.4f} V | {result[pin]['max_v']:.4f} V |")
    (Path(reports) / f"{name}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return result
