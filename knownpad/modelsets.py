"""The kit bound of each arc type at a corner, from the kit comparison on the views' models and on the older set.

The kit's pad tables follow libs.tech/ngspice, while every view is made on libs.tech/combined. The shift of an
arc type at a corner is the change of its signed median from the older set to the combined set there, less the
same change at tt:25. It widens the arc type's bound to 10 % plus its size, at most 20 %, only where the older
set meets 10 % at the corner and the shift has the sign of the combined set's offset.
"""

import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

from knownpad import corners, reference

OLDER_SET = "ngspice"
VIEW_SET = "combined"
BASE = corners.Corner("tt", 25.0)
BOUND_PCT = reference.BOUNDS_PCT["extracted"]
CAP_PCT = 20.0


def older_models(kit="sky130"):
    return corners.kit_dir(kit) / "libs.tech" / OLDER_SET / "sky130.lib.spice"


def csv_path(reports, corner, model_set):
    suffix = "" if model_set == VIEW_SET else f"-{model_set}"
    return Path(reports) / f"kit-comparison-{corner.process}{suffix}.csv"


def read_errors(path, model_set, header):
    """The signed errors of the extracted netlist by arc type, from one comparison's CSV, which must be of the
    given model set and kit header."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise reference.ComparisonError(f"kit comparison {path} not found; run knownpad compare for it") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise reference.ComparisonError(f"cannot read kit comparison {path}: {error}") from None
    if not lines or not {"arc", "netlist_class", "error_pct", "header", "models"} <= set(lines[0]):
        raise reference.ComparisonError(f"{path} is not a kit comparison with a models column")
    errors = {}
    for number, line in enumerate(lines, start=2):
        if line["models"] != model_set:
            raise reference.ComparisonError(f"{path} line {number} is of model set {line['models']!r}, "
                                            f"not {model_set}")
        if line["header"] != header:
            raise reference.ComparisonError(f"{path} line {number} reads {line['header']!r}, not {header}")
        if line["arc"] not in reference.KIT_GROUPS:
            raise reference.ComparisonError(f"{path} line {number}: unknown arc {line['arc']!r}")
        try:
            error = float(line["error_pct"])
        except (TypeError, ValueError):
            raise reference.ComparisonError(f"{path} line {number}: error {line['error_pct']!r} is not a number") \
                from None
        if not math.isfinite(error):
            raise reference.ComparisonError(f"{path} line {number}: error {line['error_pct']} is not finite")
        if line["netlist_class"] == "extracted":
            errors.setdefault(line["arc"], []).append(error)
    if not errors:
        raise reference.ComparisonError(f"{path} holds no rows of the extracted netlist")
    return errors


def rule(combined, older, combined_base, older_base, older_median):
    """The shift and bound of one arc type at one corner, from the signed medians of the combined and older
    sets at the corner and at tt:25, and the older set's median of absolute error at the corner."""
    shift = (combined - older) - (combined_base - older_base)
    meets = older_median <= BOUND_PCT
    same_sign = shift != 0 and combined != 0 and math.copysign(1, shift) == math.copysign(1, combined)
    stands = meets and same_sign
    return {"shift_pct": shift, "older_meets": meets, "same_sign": same_sign, "stands": stands,
            "bound_pct": min(BOUND_PCT + abs(shift), CAP_PCT) if stands else BOUND_PCT}


def study(corner, reports):
    """Each arc type's medians on both sets at the corner and at tt:25, with its shift and bound."""
    found = {}
    for at in (corner, BASE):
        header = corners.header_file(at).name
        for model_set in (VIEW_SET, OLDER_SET):
            found[at, model_set] = read_errors(csv_path(reports, at, model_set), model_set, header)
    arcs = list(found[corner, VIEW_SET])
    result = {}
    for arc in arcs:
        missing = [f"{at.process}:{at.temp:g} on {model_set}" for (at, model_set), errors in found.items()
                   if arc not in errors]
        if missing:
            raise reference.ComparisonError(f"{arc} has no kit comparison at {', '.join(missing)}")
        signed = {key: statistics.median(errors[arc]) for key, errors in found.items()}
        absolute = {key: statistics.median(abs(value) for value in errors[arc]) for key, errors in found.items()}
        verdict = rule(signed[corner, VIEW_SET], signed[corner, OLDER_SET], signed[BASE, VIEW_SET],
                       signed[BASE, OLDER_SET], absolute[corner, OLDER_SET])
        result[arc] = {"signed_pct": signed, "median_pct": absolute, **verdict}
    return result


def bounds(corner, reports):
    """The kit bound of each arc type at a comparable corner: 10 % at tt:25, where the shift is nought by its
    definition, and elsewhere the bound of the model-set study."""
    if corner == BASE:
        return {arc: BOUND_PCT for arc in reference.KIT_GROUPS}
    return {arc: verdict["bound_pct"] for arc, verdict in study(corner, reports).items()}


def report_lines(corner, reports, run_names):
    """The study of each arc type at the corner, as Markdown; run_names maps (corner, model set) to the run that
    wrote the comparison."""
    found = study(corner, reports)
    label = f"{corner.process}:{corner.temp:g}"
    sets = ((BASE, VIEW_SET), (BASE, OLDER_SET), (corner, VIEW_SET), (corner, OLDER_SET))
    lines = [f"## The pad at {label}", "",
             "Each comparison is read from its CSV in reports/, written by these runs:", ""]
    for key in sets:
        at, model_set = key
        lines.append(f"- {model_set} at {at.process}:{at.temp:g}: `{run_names[key]}` "
                     f"({csv_path(reports, at, model_set).name})")
    lines += ["", "Median of the absolute error, and the signed median in parentheses, in percent:", "",
              "| Arc | combined tt:25 | ngspice tt:25 | combined " + label + " | ngspice " + label
              + " | Shift s (points) | ngspice meets 10 % | s has the offset's sign | Bound |",
              "|---|---|---|---|---|---|---|---|---|"]
    for arc, verdict in found.items():
        cells = [f"{verdict['median_pct'][key]:.2f} ({verdict['signed_pct'][key]:+.2f})" for key in sets]
        lines.append(f"| {reference.ARC_TITLES[arc]} | {' | '.join(cells)} | {verdict['shift_pct']:+.2f} | "
                     f"{'yes' if verdict['older_meets'] else 'no'} | {'yes' if verdict['same_sign'] else 'no'} | "
                     f"{verdict['bound_pct']:.4g} % |")
    return lines


def compare_run(corner, model_set):
    chosen = "" if model_set == VIEW_SET else f" --models {older_models()}"
    return f"knownpad compare --corner {corner.process}:{corner.temp:g}{chosen}"


def write_report(path, corner, reports, workers, out):
    """reports/kit-model-sets.md: the pad's study at the corner from the committed comparisons, and the hd
    inverter and buffer simulated on both sets."""
    # hdcells imports this module
    from knownpad import hdcells

    run_names = {(at, model_set): compare_run(at, model_set) for at in (BASE, corner)
                 for model_set in (VIEW_SET, OLDER_SET)}
    lines = ["# Kit tables on two model sets", "",
             f"Written by `make model-sets` (python -m knownpad.modelsets {path} --corner "
             f"{corner.process}:{corner.temp:g}). The kit's pad tables follow libs.tech/{OLDER_SET}, while every "
             f"view is made on libs.tech/{VIEW_SET}. The shift s of an arc type is the change of its signed median "
             f"error from the {OLDER_SET} set to the {VIEW_SET} set at the corner, less the same change at tt:25. "
             f"Its kit bound is {BOUND_PCT:g} % plus |s|, at most {CAP_PCT:g} %, where the comparison on "
             f"{OLDER_SET} meets {BOUND_PCT:g} % at the corner and s has the sign of the {VIEW_SET} set's signed "
             f"median there; otherwise it stays {BOUND_PCT:g} %. The extracted netlist's rows alone are counted.", ""]
    lines += report_lines(corner, reports, run_names)
    rows = hdcells.run(workers, Path(out) / "runs" / "hdcells")
    lines += [""] + hdcells.report_lines(rows, f"python -m knownpad.modelsets {path}")
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main(argv=None):
    # flow imports this module
    from knownpad import flow

    parser = argparse.ArgumentParser(prog="python -m knownpad.modelsets")
    parser.add_argument("report", type=Path)
    parser.add_argument("--corner", default="ff:-40")
    parser.add_argument("--reports", default=Path("reports"), type=Path)
    parser.add_argument("--out", default=Path("build"), type=Path)
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        write_report(args.report, corners.parse_corners(args.corner)[0], args.reports, args.workers, args.out)
    except flow.FLOW_ERRORS as error:
        print(f"knownpad model-sets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
