import argparse
import os
import sys
from pathlib import Path

from . import kit as kitmod
from .project import ProjectError, root_of


def bench_params(items):
    """--param NAME=VALUE items as a dict; a malformed one is refused."""
    params = {}
    for item in items:
        name, equals, value = item.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"--param {item!r} is not NAME=VALUE")
        params[name] = value
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kusp", description="SG13G2 layout primitives and analog blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw a configuration's cells and write their views")
    build.add_argument("configuration", help="mixer or prims")
    build.add_argument("--out", help="folder for the views (default build/CONFIGURATION)")
    size = commands.add_parser("size", help="hand sizing from kit DC sweeps")
    size.add_argument("block", help="mixer")
    size.add_argument("--out", help="folder for mixer.toml and sizing.md (default build/sizing)")
    size.add_argument("--workers", type=int, help="parallel ngspice runs, one thread each")
    sim = commands.add_parser("sim", help="run a bench on a cell's schematic at kit corners, and print its figures")
    sim.add_argument("cell")
    sim.add_argument("--bench", required=True)
    sim.add_argument("--corners", default="mos_tt,mos_ss,mos_ff", help="kit corner sections, comma separated")
    sim.add_argument("--param", action="append", default=[], help="NAME=VALUE passed to the bench, such as mw_on=0")
    sim.add_argument("--workers", type=int)
    mc = commands.add_parser("mc", help="run a bench over device mismatch with fixed seeds, and print its statistics")
    mc.add_argument("cell")
    mc.add_argument("--runs", type=int, required=True, help="samples a corner")
    mc.add_argument("--seed", type=int, required=True, help="the first seed; run k takes seed + k")
    mc.add_argument("--bench", default="offset")
    mc.add_argument("--figure", help="the figure to summarise (default: the bench's first)")
    mc.add_argument("--corners", default="mos_tt,mos_ss,mos_ff", help="kit corner sections, comma separated")
    mc.add_argument("--param", action="append", default=[], help="NAME=VALUE passed to the bench")
    mc.add_argument("--workers", type=int)
    extract = commands.add_parser("extract", help="signoff's extraction of a drawn cell, reduced for its parasitics")
    extract.add_argument("cell", help="mixer")
    extract.add_argument("--config", default="signoff/mixer.toml", help="the configuration that gives the cell its parasitics, from the project's root")
    extract.add_argument("--to", default="build/pex/mixer.spice", help="the reduced netlist, from the project's root")
    check = commands.add_parser("check", help="own layout checks, then one signoff run")
    check.add_argument("configuration", help="a configuration of signoff/, such as mixer or prims")
    check.add_argument("--own", action="store_true", help="run the own checks alone, without signoff")
    args = parser.parse_args(argv)

    # Every command works from the project's root, so paths given by the user are taken
    # from where the command was typed before the folder changes.
    out = getattr(args, "out", None)
    if out:
        args.out = str(Path(out).resolve())
    typed_in = os.getcwd()
    try:
        os.chdir(root_of())
    except ProjectError as error:
        print(f"kusp: {error}", file=sys.stderr)
        return 2
    try:
        return run(args)
    finally:
        os.chdir(typed_in)


def run(args):
    try:
        if args.command == "build":
            from .build import build as run_build

            cells, written = run_build(args.configuration, args.out or f"build/{args.configuration}")
            for cell, files in zip(cells, written):
                print(f"{cell.name}: {' '.join(str(path) for path in files.values())}")
            return 0
        if args.command == "size":
            from .sizing.mixer import SizingError, size as run_size
            from .sizing.tables import TableError

            if args.block != "mixer":
                raise ValueError(f"no sizing for {args.block!r}, only for mixer")
            try:
                args.out = args.out or "build/sizing"
                design, sizing = run_size(args.out, "signoff/mixer.limits.toml", args.workers, out=sys.stdout)
            except (SizingError, TableError) as error:
                print(f"kusp size: {error}", file=sys.stderr)
                return 1
            worst = design.worst()
            print(f"kusp size mixer: {args.out}/mixer.toml, least margin {worst.constraint} at {worst.corner} {worst.margin:+.4f} {worst.unit}")
            return 0
        if args.command == "sim":
            from .sim import SimError, simulate, table

            params = bench_params(args.param)
            try:
                results = simulate(args.cell, args.bench, args.corners.split(","), params=params, workers=args.workers, out=sys.stdout)
            except SimError as error:
                print(f"kusp sim: {error}", file=sys.stderr)
                return 1
            print(table(results))
            return 0
        if args.command == "mc":
            from .mc import McError, report, run as run_mc, summarise
            from .sim import SimError

            params = bench_params(args.param)
            try:
                found = run_mc(args.cell, args.bench, args.corners.split(","), args.runs, args.seed, params=params, workers=args.workers, out=sys.stdout)
                figure = args.figure or next((next(iter(figures)) for rows in found.values() for _, figures, _ in rows if figures), None)
                if figure is None:
                    raise McError("every run failed")
                summary = summarise(found, figure)
            except (McError, SimError) as error:
                print(f"kusp mc: {error}", file=sys.stderr)
                return 1
            print(report(found, figure, summary))
            void = sum(stats["void"] for stats in summary.values())
            if void:
                print(f"kusp mc: {void} of {sum(len(rows) for rows in found.values())} runs failed and are left out", file=sys.stderr)
                return 1
            return 0
        if args.command == "extract":
            from .extract import ReduceError, extract as run_extract

            if args.cell != "mixer":
                raise ValueError(f"no extraction for {args.cell!r}, only for mixer")
            try:
                path, report = run_extract(args.cell, config=args.config, out=args.to)
            except ReduceError as error:
                print(f"kusp extract: {error}", file=sys.stderr)
                return 1
            print(f"kusp extract mixer: {path}, " + path.read_text().splitlines()[0].split(") ", 1)[-1])
            return 0
        if args.command == "check":
            from .check.run import check as run_check

            return run_check(args.configuration, own_only=args.own)
    except (ValueError, kitmod.KitError) as error:
        print(f"kusp: {error}", file=sys.stderr)
        return 2
    return 1


if __name__ == "__main__":
    sys.exit(main())
