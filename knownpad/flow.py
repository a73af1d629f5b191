"""The command flows: netlists, characterisation, Liberty and the kit comparison."""

import json
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from knownpad import (arcs, bench, characterised, corners, cv, diffusion, gatenet, junction, kit, ladder, liberty,
                      measure, modelsets, moments, netlist, ngspice, oe_n, pad_in, pincap, raw, reference, spef,
                      tables)

FLOW_ERRORS = (kit.KitError, tables.TableError, netlist.NetlistError, bench.BenchError, ngspice.SimulationError,
               raw.RawError, measure.MeasureError, arcs.ArcError, pincap.PinCapError,
               liberty.LibertyError, reference.ComparisonError, cv.CvError, junction.JunctionError,
               diffusion.DiffusionError, moments.ReduceError, spef.SpefError, ladder.LadderError,
               gatenet.GateNetError, OSError)

# seed grids; "full" gains points between seeds until interpolation holds. "sample" is the CI sample,
# whose pin capacitances are read at the two rails only to keep CI within its budget
GRIDS = {
    "full": {"slews": [0.02, 0.4, 1.5], "loads": [0.01, 1.0, 5.0, 20.0, 50.0], "rounds": 3, "bias_step": 0.1,
             "oe_n": True,
             "pad_in": {"slews": [0.02, 0.4, 1.5, 6.0, 25.0], "loads": [0.01, 0.1, 0.5, 1.4], "rounds": 4}},
    "sample": {"slews": [0.1, 1.0], "loads": [1.0, 10.0], "rounds": 0, "bias_step": 5.0, "oe_n": False,
               "pad_in": None},
}
COMPARE_SLEW_NS = 0.1
COMPARE_LOADS_PF = [0.01, 0.1, 0.5, 1.0, 5.0, 20.0, 50.0]

# PAD to IN is compared at a fast edge and at the slowest slew of its table, where the receiver's
# thresholds set the delay, and at loads on IN up to the largest characterised
PAD_IN_COMPARE_SLEWS_NS = [0.1, 25.0]
PAD_IN_COMPARE_LOADS_PF = [0.01, 0.05, 0.1, 0.5, 1.0, 1.4]


def compare_points(arc):
    """The (slew, load) points at which an arc type is compared with the kit."""
    if arc == "PAD-IN":
        return [(slew, load) for slew in PAD_IN_COMPARE_SLEWS_NS for load in PAD_IN_COMPARE_LOADS_PF]
    return [(COMPARE_SLEW_NS, load) for load in COMPARE_LOADS_PF]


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


def driver_off_levels(pad_bench):
    """Every input at rest: the mode pins at their levels (the analog switches off), OUT low and OE_N high."""
    levels = pad_bench.mode()
    levels["OUT"] = pad_bench.rail("OUT", 0)
    levels["OE_N"] = pad_bench.rail("OE_N", 1)
    return levels


def rest_levels(pad_bench):
    levels = driver_off_levels(pad_bench)
    levels["PAD"] = pad_bench.rail("PAD", 0)
    return levels


def capacitance_pins(directions):
    pins = [name for name, direction in directions.items() if direction == "input"]
    return pins + ["PAD"]


def bidirectional_pins(directions, supplies):
    """The inout signal pins other than PAD, whose capacitance is the bias average of its law."""
    return [name for name, direction in directions.items()
            if direction == "inout" and name != "PAD" and name not in supplies]


def pin_capacitances(pad_bench, inputs, bidirectional, workers, folder, max_step):
    """The capacitance of each input over its swing, with every other input at rest and PAD low, and of each
    bidirectional pin, all in one session, with the driver off and every other bidirectional pin open."""
    planned = pincap.jobs(pad_bench, inputs, workers, folder, rest_levels(pad_bench), max_step)
    if bidirectional:
        planned.append(pincap.open_job(pad_bench, bidirectional,
                                       Path(folder) / f"pincap_{pad_bench.netlist_class}_open",
                                       driver_off_levels(pad_bench), max_step))
    ngspice.run_all([job for _, job in planned], workers)
    return pincap.measured(planned)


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


def view_models(models):
    """The model library of a view, which is the kit's combined set and no other."""
    views = kit.models().resolve()
    if models is not None and Path(models).resolve() != views:
        raise kit.KitError(f"views are made on {views} alone, not on {models}; knownpad compare studies other sets")
    return views


def write_liberty(chosen, grid_name, out, lib_dir, workers, config, reports="reports", models=None):
    view_models(models)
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

        # the disable first, because it is short and its checks can stop the run
        if grid_settings["oe_n"]:
            print(f"{label}: OE_N to PAD disable on the {grid_name} grid")
            disable = oe_n.characterise_disable(pad_bench, grid_settings["slews"], workers, runs / "disable",
                                                grid_settings["rounds"])

        # PAD to IN on its own grid, then at points in every cell of it that no round simulated
        if grid_settings["pad_in"]:
            print(f"{label}: PAD to IN on the {grid_name} grid")
            settings = grid_settings["pad_in"]
            found = pad_in.characterise(pad_bench, settings["slews"], settings["loads"], workers, runs / "pad_in",
                                        settings["rounds"])
            unseen = pad_in.simulate(pad_bench, pad_in.unseen_points(found[0].slews, found[0].loads), workers,
                                     runs / "pad_in" / "unseen")

        inputs = [pin for pin in pins if pin != "PAD"]
        bidirectional = bidirectional_pins(directions, supplies)
        print(f"{label}: pin capacitance of {len(inputs)} inputs and {len(bidirectional)} bidirectional pins")
        capacitances = pin_capacitances(pad_bench, inputs, bidirectional, workers, runs / "pincap",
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
            "capacitance_pf": capacitances, **grid_record(grid, probes),
        }

        # the enable on the seed of OUT to PAD, the disable on its slews alone
        if grid_settings["oe_n"]:
            print(f"{label}: OE_N to PAD enable on the {grid_name} grid")
            enable = oe_n.characterise_enable(pad_bench, grid_settings["slews"], grid_settings["loads"], workers,
                                              runs / "enable", grid_settings["rounds"])
            record["enable"] = grid_record(*enable)
            record["disable"] = grid_record(*disable)
        if grid_settings["pad_in"]:
            record["pad_in"] = {**grid_record(*found), "unseen": point_entries(unseen)}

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


def point_entries(values):
    return [{"slew_ns": p.slew_ns, "load_pf": p.load_pf, **v} for p, v in values.items()]


def grid_record(grid, probes):
    return {"slews": grid.slews, "loads": grid.loads, "grid_points": point_entries(grid.values),
            "probes": point_entries(probes)}


def points_of(entries, kinds=arcs.KINDS):
    return {arcs.Point(entry["slew_ns"], entry["load_pf"]): {kind: entry[kind] for kind in kinds}
            for entry in entries}


def grid_of(section, kinds=arcs.KINDS):
    return arcs.Grid(section["slews"], section["loads"], points_of(section["grid_points"], kinds)), \
        points_of(section["probes"], kinds)


def record_arcs(record):
    """The measured grids and final probes of each arc type in a run record."""
    found = {"OUT-PAD": grid_of(record)}
    if "enable" in record:
        found["enable"] = grid_of(record["enable"], oe_n.ENABLE_KINDS)
    if "disable" in record:
        found["disable"] = grid_of(record["disable"], oe_n.DISABLE_KINDS)
    if "pad_in" in record:
        found["PAD-IN"] = grid_of(record["pad_in"], pad_in.KINDS)
    return found


def render_arcs(corner, header, record, files, grids):
    capacitances = record["capacitance_pf"]
    return liberty.render(corner, header, Path(record["netlist"]), "extracted", liberty.pininfo(files["schematic"]),
                          {pin: value["capacitance_pf"] for pin, value in capacitances.items()},
                          grids["OUT-PAD"][0], liberty.lef_area(),
                          enable=grids["enable"][0] if "enable" in grids else None,
                          disable=grids["disable"][0] if "disable" in grids else None,
                          pad_in=grids["PAD-IN"][0] if "PAD-IN" in grids else None)


def render_record(record_path, lib_dir, reports, config, out, left_out=None):
    """Write the Liberty (and, for a refined grid, its report) from the measured values of one run.

    A comparable corner of the full grid is judged against the kit for each arc type before it joins the
    library, and PAD to IN also against its unseen points. A corner whose OUT to PAD tables miss is left out
    whole; any other arc type that misses is left out of the corner's file, which is written again without
    it. Both stop the command after writing.
    """
    record = json.loads(Path(record_path).read_text())
    files = ensure_netlists(out, config)
    corner = corners.parse_corners(record["corner"])[0]
    label = f"{corner.process}:{corner.temp:g}"
    header = kit.read_header(corners.header_file(corner))
    grids = record_arcs(record)
    staged = Path(left_out or Path(out) / "left_out") / liberty.file_name(corner)
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(render_arcs(corner, header, record, files, grids))

    # the CI sample's grid does not reach the comparison's loads and is no part of the library
    if record["grid"] == "full":
        judged = kit_judgement(corner, staged, list(grids), reports)
    else:
        judged = {"compared": False, "reason": f"the {record['grid']} grid is no part of the library", "arcs": {}}
    reasons = {arc: f"median error against the kit {verdict['median_pct']:.3g} % is above {verdict['bound_pct']:.4g} %"
               for arc, verdict in judged["arcs"].items() if not verdict["within"]}
    unseen = None
    if "PAD-IN" in grids:
        unseen = pad_in.worst_unseen(grids["PAD-IN"][0], points_of(record["pad_in"]["unseen"], pad_in.KINDS))
        over = ", ".join(f"{share:.3g} times the bound ({kind})"
                         for kind, share in pad_in.unseen_misses(unseen).items())
        if over:
            reasons["PAD-IN"] = "; ".join(filter(None, [reasons.get("PAD-IN"),
                                                       f"its unseen points miss the tables by up to {over}"]))
    missed = list(reasons)
    library_file = Path(lib_dir) / liberty.file_name(corner)
    if "OUT-PAD" in missed:
        # an earlier file of the corner would stand in the library for the one that missed
        library_file.unlink(missing_ok=True)
        target = staged
    else:
        library_file.parent.mkdir(parents=True, exist_ok=True)
        kept = {arc: grid for arc, grid in grids.items() if arc not in missed}
        library_file.write_text(render_arcs(corner, header, record, files, kept))
        if not missed:
            staged.unlink()
        target = library_file
    print(f"wrote {target}")

    if grids["OUT-PAD"][1]:
        report = Path(reports) / f"liberty-{corner.process}.md"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(liberty_report(corner, record["grid"], target, grids, record["capacitance_pf"], header,
                                         judged, staged, unseen, missed))
        print(f"wrote {report}")
    if missed:
        errors = "; ".join(f"{arc}: {reason}" for arc, reason in reasons.items())
        where = (f"its Liberty is left out of {lib_dir} and written to {staged}" if "OUT-PAD" in missed
                 else f"these arcs are left out of {library_file}; the whole file is in {staged}")
        raise reference.ComparisonError(f"{label}: {errors}, so {where}")
    return target


def liberty_compare_records(lib_path, arc):
    """One arc type of a written Liberty read at its comparison points."""
    points = compare_points(arc)
    records = []
    for slew in sorted({slew for slew, _ in points}):
        records += reference.liberty_records(lib_path, slew, [load for at, load in points if at == slew], arc=arc)
    return records


def kit_judgement(corner, lib_path, arc_types=("OUT-PAD",), reports="reports"):
    """The median error of each arc type of a written Liberty against the kit's tables, where the kit has
    the corner, each within its bound at the corner from the model-set study in reports."""
    comparable, reason = corners.comparable(corner)
    if not comparable:
        return {"compared": False, "reason": reason, "arcs": {}}
    records = []
    for arc in arc_types:
        records += liberty_compare_records(lib_path, arc)
    rows = reference.compare(records, corners.header_file(corner))
    bounds = modelsets.bounds(corner, reports)
    verdicts = {}
    for arc, median in reference.medians(rows).items():
        if arc not in bounds:
            raise reference.ComparisonError(f"the model-set study in {reports} has no bound for {arc} at "
                                            f"{corner.process}:{corner.temp:g}")
        verdicts[arc] = {"median_pct": median, "bound_pct": bounds[arc], "within": median <= bounds[arc]}
    return {"compared": True, "arcs": verdicts, "header": corners.header_file(corner).name,
            "study": None if corner == modelsets.BASE else modelsets.study(corner, reports)}


def probe_errors(grid, probes, kinds=arcs.KINDS):
    """Worst interpolation error of the final probes, per table, in percent and in ps. A tie in percent goes
    to the larger miss in ps and then to the larger slew and load, so the pick does not hang on the order."""
    worst = {}
    for kind in kinds:
        errors = []
        for point, values in probes.items():
            if not values.get(kind, 0) > 0:
                raise arcs.ArcError(f"probe {point.name} has no positive {kind}: {values.get(kind)!r}")
            estimate = grid.estimate(kind, point)
            errors.append((abs(estimate - values[kind]) / values[kind] * 100.0,
                           abs(estimate - values[kind]) * 1000.0, point))
        if not errors:
            raise arcs.ArcError(f"no probes of {kind}")
        worst[kind] = max(errors, key=lambda item: (item[0], item[1], item[2].slew_ns, item[2].load_pf))
    return worst


ARC_NAMES = {"OUT-PAD": "OUT to PAD", "enable": "OE_N to PAD, three_state_enable",
             "disable": "OE_N to PAD, three_state_disable", "PAD-IN": "PAD to IN"}
ARC_KINDS = {"OUT-PAD": arcs.KINDS, "enable": oe_n.ENABLE_KINDS, "disable": oe_n.DISABLE_KINDS,
             "PAD-IN": pad_in.KINDS}


def liberty_report(corner, grid_name, target, grids, capacitances, header, judged, staged=None, unseen=None,
                   missed=()):
    label = f"{corner.process}:{corner.temp:g}"
    lines = [
        f"# Liberty at {label}",
        "",
        f"Made by `knownpad liberty --pad {kit.PAD} --corners {label}` ({grid_name} grid) on the extracted "
        f"netlist, written to {target}. The load index below is the outside load; the file's index_2 adds "
        f"the PAD capacitance of {capacitances['PAD']['capacitance_pf']:.4g} pF."
        + (" The disable has no load axis." if "disable" in grids else "")
        + (" PAD to IN is indexed by PAD slew and the load on IN." if "PAD-IN" in grids else ""),
        "",
        kit_sentence(judged, target, staged),
        "",
        "| Arc | Input slew (ns) | Load (pF) |",
        "|---|---|---|",
    ]
    for arc, (grid, _) in grids.items():
        loads = ", ".join(f"{value:g}" for value in grid.loads) if arc != "disable" else "none"
        lines.append(f"| {ARC_NAMES[arc]} | {', '.join(f'{value:g}' for value in grid.slews)} | {loads} |")
    for arc, (grid, probes) in grids.items():
        load_name = "Load on IN" if arc == "PAD-IN" else "Outside load"
        lines += ["", f"## {ARC_NAMES[arc]}", "",
                  f"The last round simulated {len(probes)} points between grid points, none of which the grid "
                  "interpolates worse than half of 5 % or 2 ps. The worst of them per table:", "",
                  f"| Table | Error | Slew (ns) | {load_name} (pF) |", "|---|---|---|---|"]
        for kind, (percent, picoseconds, point) in probe_errors(grid, probes, ARC_KINDS[arc]).items():
            load = f"{point.load_pf:g}" if arc != "disable" else "none"
            lines.append(f"| {kind} | {percent:.2f} % ({picoseconds:.1f} ps) | {point.slew_ns:g} | {load} |")
        if arc == "PAD-IN" and unseen:
            lines += unseen_lines(unseen, len(grid.slews), len(grid.loads), "PAD-IN" in missed, target, staged)
    lines += ["", "## Pin capacitance", "",
              "The average over the pin's swing, with the kit header's value for reference:",
              "", CAPACITANCE_HEAD, "|---|---|---|"]
    lines += [capacitance_row(pin, values["capacitance_pf"], header) for pin, values in sorted(capacitances.items())]
    checks = capacitances["PAD"]["cv"]["checks"]
    lines += ["", f"PAD's value is the bias average of its junction law and its measured receiver term "
              f"(knownpad cv, written beside the run's record). The law misses the receiver cut at unseen points by "
              f"at most {checks['unseen']['error_ff']:+.3g} fF ({checks['unseen']['allowed_ff']:.3g} fF allowed), and "
              f"the average differs from the charge over the swing by {checks['swing']['error_ff']:+.3g} fF "
              f"({checks['swing']['allowed_ff']:.3g} fF allowed)."]
    return "\n".join(lines) + "\n"


CAPACITANCE_HEAD = "| Pin | Capacitance (pF) | Kit header (pF) |"


def capacitance_row(pin, value_pf, header):
    entry = header.pins.get(pin)
    kit_value = f"{entry.capacitance:.4g}" if entry is not None and entry.capacitance is not None else "none"
    return f"| {pin} | {value_pf:.4g} | {kit_value} |"


def add_capacitance_rows(text, rows, made_by):
    """A corner's report with rows added to its pin capacitance table in the order the report writes them, and
    a sentence after the table that names the run that made them."""
    lines = text.splitlines()
    if lines.count(CAPACITANCE_HEAD) != 1:
        raise liberty.LibertyError(f"the report holds {lines.count(CAPACITANCE_HEAD)} pin capacitance tables, not one")
    start = lines.index(CAPACITANCE_HEAD) + 2
    end = start
    while end < len(lines) and lines[end].startswith("| "):
        end += 1
    table = {line.split("|")[1].strip(): line for line in lines[start:end]}
    for pin in rows:
        if pin in table:
            raise liberty.LibertyError(f"the report has a capacitance row of {pin} already")
    table.update(rows)
    names = sorted(rows)
    added = " and ".join(filter(None, [", ".join(names[:-1]), names[-1]]))
    note = ["", f"The rows of {added} were added by `{made_by}`."]
    return "\n".join(lines[:start] + [table[pin] for pin in sorted(table)] + note + lines[end:]) + "\n"


def add_bidirectional(chosen, grid_name, out, lib_dir, reports, workers, config):
    """Measure every bidirectional pin other than PAD at each corner and add its capacitance to the corner's
    written file and report. No arc is simulated, and every other line stays as it is."""
    files = ensure_netlists(out, config)
    directions = liberty.pininfo(files["schematic"])
    planned = {}
    for corner in chosen:
        label = liberty.library_name(corner)
        pad_bench = bench.Bench.load(corner, files["extracted"], "extracted")
        pins = bidirectional_pins(directions, pad_bench.supplies)
        planned[corner] = (pad_bench, pincap.open_job(pad_bench, pins, Path(out) / "runs" / f"{label}_bidirectional",
                                                      driver_off_levels(pad_bench), GRIDS[grid_name]["bias_step"]))
    ngspice.run_all([job for _, (_, job) in planned.values()], workers)

    for corner, (pad_bench, found) in planned.items():
        values = {pin: value["capacitance_pf"] for pin, value in pincap.measured([found]).items()}
        label = f"{corner.process}:{corner.temp:g}"
        path = Path(lib_dir) / liberty.file_name(corner)
        path.write_text(liberty.add_capacitances(path.read_text(), values))
        print(f"wrote {path}")
        report = Path(reports) / f"liberty-{corner.process}.md"
        rows = {pin: capacitance_row(pin, value, pad_bench.header) for pin, value in values.items()}
        grid = "" if grid_name == "full" else f" --grid {grid_name}"
        made_by = f"knownpad liberty --pad {kit.PAD} --corners {label}{grid} --add-bidirectional"
        report.write_text(add_capacitance_rows(report.read_text(), rows, made_by))
        print(f"wrote {report}")


def unseen_lines(unseen, slews, loads, missed, target, staged):
    """The worst unseen point of each PAD to IN table, as a share of the bound."""
    cells = (slews - 1) * (loads - 1)
    lines = ["", f"The same run also simulated one point in each of the {cells} cells of the grid, a third of the way "
             "along the slew interval and two thirds along the load interval, where no round had simulated. Each "
             "table must meet them within 5 % or 2 ps, whichever is larger. The worst of them per table, with its "
             "error as a share of that bound:", "",
             "| Table | Table less ngspice (ps) | Share of the bound | Slew (ns) | Load on IN (pF) |",
             "|---|---|---|---|---|"]
    for kind, (share, error, point) in unseen.items():
        lines.append(f"| {kind} | {error * 1e3:+.1f} | {share:.2f} | {point.slew_ns:g} | {point.load_pf:g} |")
    if missed:
        lines += ["", f"PAD to IN is left out of {target}, and the file with every arc is written to {staged}."]
    return lines


def kit_sentence(judged, target, staged=None):
    """The kit judgement of a written file: a sentence, and a table of each arc type's median where compared."""
    if not judged["compared"]:
        return f"The tables are not compared with the kit's, because {judged['reason']}."
    study = judged.get("study")
    lines = [f"Read at a {COMPARE_SLEW_NS:g} ns slew and the outside loads "
             f"{', '.join(f'{load:g}' for load in COMPARE_LOADS_PF)} pF, each plus the PAD capacitance of its own "
             f"file, the tables are compared with the kit's ({judged['header']})."]
    if "PAD-IN" in judged["arcs"]:
        slews = " and ".join(f"{slew:g}" for slew in PAD_IN_COMPARE_SLEWS_NS)
        loads = ", ".join(f"{load:g}" for load in PAD_IN_COMPARE_LOADS_PF)
        lines[0] += f" PAD to IN is read at PAD slews of {slews} ns and loads on IN of {loads} pF."
    if study is None:
        lines[0] += f" The median error of each arc type is bounded by {modelsets.BOUND_PCT:g} %."
    else:
        lines[0] += (f" The median error of each arc type is bounded by {modelsets.BOUND_PCT:g} %, or by "
                     f"{modelsets.BOUND_PCT:g} % plus the size of its measured model-set shift (at most "
                     f"{modelsets.CAP_PCT:g} %) where the kit comparison on {modelsets.OLDER_SET} models meets "
                     f"{modelsets.BOUND_PCT:g} % at the corner and the shift has the sign of the offset "
                     f"(reports/kit-model-sets.md, made by `make model-sets`).")
    lines += ["", "| Arc | Median error | Model-set shift | Bound | Within the bound |", "|---|---|---|---|---|"]
    for arc, verdict in judged["arcs"].items():
        shift = "none at tt:25" if study is None else (
            f"{study[arc]['shift_pct']:+.2f} points" + ("" if study[arc]["stands"] else ", not taken"))
        lines.append(f"| {ARC_NAMES[arc]} | {verdict['median_pct']:.2f} % | {shift} | {verdict['bound_pct']:.4g} % | "
                     f"{'yes' if verdict['within'] else 'no'} |")
    missed = [ARC_NAMES[arc] for arc, verdict in judged["arcs"].items() if not verdict["within"]]
    if "OUT-PAD" in judged["arcs"] and not judged["arcs"]["OUT-PAD"]["within"]:
        lines += ["", f"The corner is left out of the library, and this file was written to {target} alone."]
    elif missed:
        lines += ["", f"{' and '.join(missed)} is left out of {target}, and the file with every arc is written to "
                      f"{staged}."]
    return "\n".join(lines)


def compare(corner, out, reports, workers, config, models=None):
    """OUT to PAD, the enable, the disable and PAD to IN on both netlists against the kit's tables. A study may
    name another model library, whose record and report carry its name; no view is made from it."""
    # choose the header and the models first, so a corner without them stops before any run
    corners.header_file(corner)
    models = corners.model_file(models or kit.models(), corner.process)
    files = ensure_netlists(out, config)
    records, shares = [], {}
    points = [arcs.Point(COMPARE_SLEW_NS, load) for load in COMPARE_LOADS_PF]
    for netlist_class in ("extracted", "plain"):
        pad_bench = bench.Bench.load(corner, files[netlist_class], netlist_class, models)
        folder = compare_folder(out, corner, models) / netlist_class
        inputs = [arcs.Point(slew, load) for slew, load in compare_points("PAD-IN")]
        for arc, measured in (("OUT-PAD", arcs.simulate(pad_bench, points, workers, folder / "out_pad")),
                              ("enable", oe_n.simulate_enable(pad_bench, points, workers, folder / "enable")),
                              ("PAD-IN", pad_in.simulate(pad_bench, inputs, workers, folder / "pad_in"))):
            for point, values in measured.items():
                records += [reference.Record(netlist_class, point.load_pf, point.slew_ns, kind, value, arc)
                            for kind, value in values.items()]

        # the disable has no load, so its one run stands at every load that the kit is read at. the same run
        # is read at other shares of the on current, to show where the kit's disable lies
        point = oe_n.disable_point(COMPARE_SLEW_NS)
        [(_, job)] = oe_n.disable_jobs(pad_bench, [point], 1, folder / "disable")
        path = ngspice.run(job)
        values = oe_n.measure_disable(path, point, pad_bench)
        records += [reference.Record(netlist_class, load, COMPARE_SLEW_NS, kind, value, "disable")
                    for load in COMPARE_LOADS_PF for kind, value in values.items()]
        shares[netlist_class] = disable_shares(path, point, pad_bench)

    # the measured values are kept before the kit is read, so a comparison that stops can be redone
    record_path = compare_folder(out, corner, models) / "record.json"
    write_compare_record(record_path, corner, files, records, shares, models)
    print(f"wrote {record_path}")
    compare_record(record_path, reports, compare_run_name(corner, models))


def compare_run_name(corner, models):
    chosen = "" if models == kit.models().resolve() else f" --models {models}"
    return f"knownpad compare --corner {corner.process}:{corner.temp:g}{chosen}"


def set_suffix(models, separator):
    """Nothing for the views' own model set, else the separator and the set's name."""
    name = corners.model_set(models or kit.models())
    return "" if name == modelsets.VIEW_SET else separator + bench.node(name)


def compare_folder(out, corner, models=None):
    return Path(out) / "runs" / f"compare_{corner.process}_{corner.temp:g}{set_suffix(models, '_')}"


def comparison_name(corner, models=None):
    return f"kit-comparison-{corner.process}{set_suffix(models, '-')}"


# shares of the on current at which the compare run also reads its disable
DISABLE_SHARES = (0.5, 0.1, 0.01, 0.001)


def disable_shares(path, point, pad_bench):
    """The disable delays of one run at each share of DISABLE_SHARES, or the reason a share cannot be read."""
    found = {}
    for share in DISABLE_SHARES:
        try:
            found[f"{share:g}"] = oe_n.measure_disable(path, point, pad_bench, share=share)
        except arcs.ArcError as error:
            found[f"{share:g}"] = str(error).rsplit(": ", 1)[-1]
    return found


def write_compare_record(path, corner, files, records, shares=None, models=None):
    record = {
        "disable_shares": shares or {},
        "corner": f"{corner.process}:{corner.temp:g}",
        "models": str(models or kit.models().resolve()),
        "netlists": {name: str(files[name]) for name in ("extracted", "plain")},
        "records": [{"arc": item.arc, "netlist_class": item.netlist_class, "load_pf": item.load_pf,
                     "slew_ns": item.slew_ns, "kind": item.kind, "value_ns": item.value_ns} for item in records],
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
    if not isinstance(record.get("models"), str):
        raise reference.ComparisonError(f"compare record {path} names no model library")
    try:
        found = corners.parse_corners(record["corner"])
        if len(found) != 1:
            raise reference.ComparisonError(f"corner {record['corner']!r} is not one corner")
        models = corners.model_file(record["models"], found[0].process)
        return found[0], reference.checked_records(record["records"]), models
    except (kit.KitError, reference.ComparisonError) as error:
        raise reference.ComparisonError(f"compare record {path}: {error}") from None


def compare_record(record_path, reports, run_name=None, corner=None):
    """The kit comparison and its report from the measured values of a compare run, whose corner must be the
    given one if any."""
    found, records, models = read_compare_record(record_path)
    if corner is not None and corner != found:
        raise reference.ComparisonError(f"compare record {record_path} is of corner {found.process}:{found.temp:g}, "
                                        f"not {corner.process}:{corner.temp:g}")
    corner = found
    classes, arc_types = list(reference.BOUNDS_PCT), list(reference.KIT_GROUPS)
    records = sorted(records, key=lambda item: (arc_types.index(item.arc), classes.index(item.netlist_class),
                                                item.slew_ns, item.load_pf, arcs.KINDS.index(item.kind)))
    rows = reference.compare(records, corners.header_file(corner))
    name = comparison_name(corner, models)
    model_set = corners.model_set(models)
    Path(reports).mkdir(parents=True, exist_ok=True)
    run_name = run_name or f"{compare_run_name(corner, models)} --from-record {record_path}"
    reference.write_csv(rows, Path(reports) / f"{name}.csv", model_set)
    reference.write_histogram_png(rows, Path(reports) / f"{name}.png")

    # another model set is a study of the kit's tables, judged by nothing; the views' own set meets the
    # bound of each arc type at the corner
    bounds = modelsets.bounds(corner, reports) if model_set == modelsets.VIEW_SET else None
    reference.write_report_md(rows, Path(reports) / f"{name}.md", run_name, models, bounds)
    shares = json.loads(Path(record_path).read_text()).get("disable_shares")
    if shares:
        with open(Path(reports) / f"{name}.md", "a") as report:
            share = oe_n.off_share(kit.read_header(corners.header_file(corner)))
            report.write("\n".join(share_lines(shares, rows, share)) + "\n")
    print(f"wrote {Path(reports) / name}.md, .csv and .png")
    if bounds is not None:
        reference.gate(rows, bounds=bounds)
    return rows


def share_lines(shares, rows, table_share):
    """The disable read at other shares of its on current, beside the kit's disable at the lightest load."""
    kit_values = {}
    for row in rows:
        if row.arc == "disable" and row.load_pf == min(COMPARE_LOADS_PF):
            kit_values[row.kind] = row.kit_ns
    lines = ["", "## Disable at other shares of the on current", "",
             f"The same disable run of each netlist, read where the current has fallen to each share of its on "
             f"value (ns). The disable tables use {table_share:g} (the kit header's zstate_leak_threshold_pct). "
             f"The kit's disable at the lightest load is "
             f"{kit_values.get('cell_rise', float('nan')):.4f} ns (cell_rise) and {kit_values.get('cell_fall', float('nan')):.4f} ns (cell_fall).", "",
             "| Netlist class | Share | cell_rise (ns) | cell_fall (ns) |", "|---|---|---|---|"]
    for netlist_class, found in shares.items():
        for share, values in found.items():
            if isinstance(values, dict):
                lines.append(f"| {netlist_class} | {share} | {values['cell_rise']:.4f} | {values['cell_fall']:.4f} |")
            else:
                lines.append(f"| {netlist_class} | {share} | not read: {values} | |")
    return lines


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


@dataclass(frozen=True)
class OwnRequest:
    """What one corner's own session simulates: OUT to PAD points, the float run (none if pull_ohm is None),
    enable points (slew, outside load), disable points (slew, with no load) and PAD to IN points (PAD slew,
    load on IN)."""

    points: tuple = ()
    pull_ohm: float | None = None
    enable: tuple = ()
    disable: tuple = ()
    pad_in: tuple = ()


# the own session's disable hold is a source behind this resistance, which the other runs set to PULL_OFF_OHM
HOLD_OHM = 1e-3


def own_job(corner, request, out, config, folder=None):
    """The float run and the points of one corner as one ngspice session.

    Returns the job, none when there is nothing to run, and a reader that takes the job's raw files to the
    float values and the measured values of each point by arc.
    """
    files = ensure_netlists(out, config)
    pad_bench = bench.Bench.load(corner, files["extracted"], "extracted")
    low, high = pad_bench.rail("PAD", 0), pad_bench.rail("PAD", 1)
    pull = None if request.pull_ohm is None else float_timing(request.pull_ohm)
    levels = oe_n.rails(pad_bench)
    entries = [arcs.entry(point, pad_bench.header) for point in request.points]
    enables = [oe_n.enable_entry(point, pad_bench.header, levels) for point in request.enable]
    disables = [oe_n.disable_entry(point, pad_bench.header, levels) for point in request.disable]
    inputs = [pad_in.entry(point, pad_bench.header, low=low, high=high) for point in request.pad_in]
    expect = (["float.raw"] if pull else []) + [entry["raw"] for entry in entries + enables]
    expect += [raw for entry in disables for raw in entry["raws"]]
    expect += [entry["raw"] for entry in inputs]
    if not expect:
        return None, lambda found: {"float": None, "points": {}, "enable": {}, "disable": {}, "pad_in": {}}

    deck = pad_bench.render("own_tran.spice.j2", mode=pad_bench.mode(), low=f"{low:g}", high=f"{high:g}",
                            oe_n_low=f"{levels['oe_n_low']:g}", oe_n_high=f"{levels['oe_n_high']:g}",
                            off_ohm=f"{PULL_OFF_OHM:g}", swing_in=f"{pad_bench.swing('OUT'):g}",
                            pull=pull, points=entries, enable_points=enables, disable_points=disables,
                            enable_pull_ohm=f"{oe_n.PULL_OHM:g}", hold=f"{oe_n.hold_volts(pad_bench):g}",
                            hold_ohm=f"{HOLD_OHM:g}", pad_in_points=inputs)
    folder = Path(folder) if folder else Path(out) / "runs" / f"own_{corner.process}_{corner.temp:g}"
    name = f"own_{corner.process}_{corner.temp:g}"

    def read(found):
        found = list(found)
        floated = float_values(found.pop(0), pull["back"], low, high) if pull else None
        result = {"float": floated, "points": {}, "enable": {}, "disable": {}, "pad_in": {}}
        for point in request.points:
            result["points"][point] = arcs.measure_point(found.pop(0), point, pad_bench)
        for point in request.enable:
            result["enable"][point] = oe_n.measure_enable(found.pop(0), point, pad_bench)
        for point in request.disable:
            result["disable"][point] = oe_n.measure_disable([found.pop(0) for _ in oe_n.DRIVEN], point, pad_bench)
        for point in request.pad_in:
            result["pad_in"][point] = pad_in.measure_point(found.pop(0), point, pad_bench)
        return result

    return ngspice.Job(name, folder, deck, expect), read


def own_session(corner, request, out, config, folder=None):
    """One corner's own session; see own_job."""
    job, read = own_job(corner, request, out, config, folder)
    return read(ngspice.run(job) if job else [])


def start_own_sessions(requests, out, config, folder):
    """Each corner's own session, all started at once so that they run beside other work: requests maps a
    corner to its OwnRequest. finish_own_sessions waits for them and stop_own_sessions ends them."""
    started = {}
    try:
        for corner, request in requests.items():
            job, read = own_job(corner, request, out, config,
                                Path(folder) / f"own_{corner.process}_{corner.temp:g}")
            started[corner] = (ngspice.start(job) if job else None, read)
    except Exception:
        stop_own_sessions(started)
        raise
    return started


def finish_own_sessions(started):
    """The results of each started session by corner; the first that fails raises and stops the others."""
    try:
        return {corner: read(ngspice.finish(run) if run else []) for corner, (run, read) in started.items()}
    finally:
        stop_own_sessions(started)


def stop_own_sessions(started):
    for run, _ in started.values():
        if run:
            ngspice.stop(run)


def float_constant(corner, pull_ohm, out, reports, config):
    """Time constant of a three-stated PAD pulled to each rail, the figure behind the logic check's step."""
    files = ensure_netlists(out, config)
    pad_bench = bench.Bench.load(corner, files["extracted"], "extracted")
    low, high = pad_bench.rail("PAD", 0), pad_bench.rail("PAD", 1)
    folder = Path(out) / "runs" / f"float_{corner.process}_{corner.temp:g}"
    result = own_session(corner, OwnRequest(pull_ohm=pull_ohm), out, config, folder)["float"]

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
