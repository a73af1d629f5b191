"""Command-line shell: one call per command, no measuring or fitting here."""

import argparse
import os
import sys
from pathlib import Path

from knownpad import copycheck, corners, cv, flow, gatenet, kit, reduction


def add_common(parser):
    parser.add_argument("--pad", default=kit.PAD)
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)


def cv_corner(corner, temp):
    if ":" in corner:
        if temp is not None:
            raise kit.KitError(f"corner {corner} already names its temperature; leave out --temp")
        return corner
    if temp is None:
        raise kit.KitError(f"corner {corner} needs --temp")
    return f"{corner}:{temp:g}"


def ohm_list(text):
    try:
        values = [float(value) for value in text.split(",") if value.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma list of resistances in ohm") from None
    if not values or any(not value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} must hold resistances above zero")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="knownpad")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="schematic, plain netlist and the copy of the extraction")
    add_common(netlist)
    netlist.add_argument("--config", default="signoff/knownpad.toml", type=Path)

    liberty = commands.add_parser("liberty", help="characterise the pad and write one Liberty file per corner")
    add_common(liberty)
    liberty.add_argument("--corners", default="tt:25")
    liberty.add_argument("--grid", choices=sorted(flow.GRIDS), default="full")
    liberty.add_argument("--lib", default="lib", type=Path)
    liberty.add_argument("--config", default="signoff/knownpad.toml", type=Path)
    liberty.add_argument("--reports", default="reports", type=Path)
    written = liberty.add_mutually_exclusive_group()
    written.add_argument("--from-record", type=Path, help="write from the measured values of an earlier run")
    written.add_argument("--add-bidirectional", action="store_true",
                         help="measure every bidirectional pin other than PAD and add its capacitance to the "
                              "corner's file in --lib and its report, simulating no arc")
    liberty.add_argument("--models", type=Path, help="the model library, which for a view must be the kit's combined set")

    compare = commands.add_parser("compare", help="every arc type on both netlists against the kit's tables")
    add_common(compare)
    compare.add_argument("--corner", help="process:temp; tt:25 unless given, or the record's with --from-record")
    compare.add_argument("--reports", default="reports", type=Path)
    compare.add_argument("--config", default="signoff/knownpad.toml", type=Path)
    compare.add_argument("--from-record", type=Path, help="compare the measured values of an earlier run")
    compare.add_argument("--models", type=Path, help="another model library to compare, for study; no view is made from it")

    float_run = commands.add_parser("float", help="time constant of a three-stated PAD against a pull")
    add_common(float_run)
    float_run.add_argument("--corner", default="tt:25")
    float_run.add_argument("--pull-ohm", type=float, required=True)
    float_run.add_argument("--reports", default="reports", type=Path)
    float_run.add_argument("--config", default="signoff/knownpad.toml", type=Path)

    sweep = commands.add_parser("cv", help="capacitance of a pin against its bias and its junction law")
    add_common(sweep)
    sweep.add_argument("--pin", default="PAD", help="a pin, a comma list, or 'all' for every pin of the Liberty")
    sweep.add_argument("--state", choices=cv.STATES, default="hiz")
    sweep.add_argument("--corner", default="tt")
    sweep.add_argument("--temp", type=float, help="temperature in C; or give the corner as process:temp")
    sweep.add_argument("--to", default=Path("build/cv"), type=Path)
    sweep.add_argument("--summary", type=Path, help="also write a table of every pin swept")
    sweep.add_argument("--config", default="signoff/knownpad.toml", type=Path)

    reduce = commands.add_parser("reduce", help="moments, pi model, Elmore delays and SPEF of one RC net")
    add_common(reduce)
    reduce.add_argument("--net", required=True, help="the subcircuit that holds the net; its first port drives")
    reduce.add_argument("--deck", required=True, type=Path)
    reduce.add_argument("--source-ohm", type=ohm_list,
                        help="source resistances of the delay check, a comma list; by default the rise and fall "
                             "resistances that the deck states on its source_ohm line for the net")
    reduce.add_argument("--to", default=Path("build/reduce"), type=Path)

    gate = commands.add_parser("gatenet", help="the predriver-to-gate nets extracted with resistance, as one deck")
    add_common(gate)
    gate.add_argument("--corner", default="tt:25")
    gate.add_argument("--config", default=Path("signoff/knownpad.toml"), type=Path)

    copy_check = commands.add_parser("copycheck", help="characterised copy against the unreduced extraction")
    add_common(copy_check)
    copy_check.add_argument("--corner", default="tt:25")
    copy_check.add_argument("--reports", default="reports", type=Path)

    args = parser.parse_args(argv)
    try:
        if args.pad != kit.PAD:
            raise kit.KitError(f"unknown pad {args.pad}; knownpad characterises {kit.PAD}")
        if args.command == "netlist":
            flow.build_netlists(args.out, args.config, args.workers)
        elif args.command == "liberty":
            chosen = corners.parse_corners(args.corners)
            flow.view_models(args.models)
            if args.from_record:
                flow.render_record(args.from_record, args.lib, args.reports, args.config, args.out)
                return 0
            if args.add_bidirectional:
                flow.add_bidirectional(chosen, args.grid, args.out, args.lib, args.reports, args.workers, args.config)
                return 0
            flow.write_liberty(chosen, args.grid, args.out, args.lib, args.workers, args.config, args.reports)
        elif args.command == "compare":
            if args.from_record:
                if args.models:
                    raise kit.KitError("a compare record names its own model library; leave out --models")
                corner = corners.parse_corners(args.corner)[0] if args.corner else None
                flow.compare_record(args.from_record, args.reports, corner=corner)
                return 0
            corner = corners.parse_corners(args.corner or "tt:25")[0]
            flow.compare(corner, args.out, args.reports, args.workers, args.config, args.models)
        elif args.command == "float":
            corner = corners.parse_corners(args.corner)[0]
            flow.float_constant(corner, args.pull_ohm, args.out, args.reports, args.config)
        elif args.command == "cv":
            corner = corners.parse_corners(cv_corner(args.corner, args.temp))[0]
            pins = [pin.strip() for pin in args.pin.split(",") if pin.strip()]
            _, missed = flow.cv_run(corner, pins, args.out, args.config, args.workers, args.to, args.summary)
            if missed:
                for pin, checks in missed.items():
                    print(f"knownpad cv: {pin} misses its {' and '.join(checks)} check", file=sys.stderr)
                return 1
        elif args.command == "reduce":
            sources = args.source_ohm or gatenet.deck_sources(args.deck, args.net)
            result, missed, written = reduction.run(args.net, args.deck, sources, args.out, args.to, args.workers)
            for line in reduction.summary_lines(result):
                print(line)
            for path in written:
                print(f"wrote {path}")
            if missed:
                for key, reason in missed:
                    print(f"knownpad reduce: {args.net} misses its {key} check: {reason}", file=sys.stderr)
                return 1
        elif args.command == "gatenet":
            flow.ensure_netlists(args.out, args.config)
            built = gatenet.build(args.out, args.corner, args.workers)
            for line in gatenet.summary_lines(built):
                print(line)
        elif args.command == "copycheck":
            corner = corners.parse_corners(args.corner)[0]
            copycheck.run(corner, args.out, args.reports, args.workers)
    except flow.FLOW_ERRORS as error:
        print(f"knownpad {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
