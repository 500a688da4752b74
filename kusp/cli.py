import argparse
import sys

from . import kit as kitmod


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kusp", description="SG13G2 layout primitives and analog blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw a configuration's cells and write their views")
    build.add_argument("configuration", help="mixer or prims")
    build.add_argument("--out", help="folder for the views (default build/CONFIGURATION)")
    check = commands.add_parser("check", help="own layout checks, then one signoff run")
    check.add_argument("configuration", help="a configuration of signoff/, such as mixer or prims")
    check.add_argument("--own", action="store_true", help="run the own checks alone, without signoff")
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            from .build import build as run_build

            cells, written = run_build(args.configuration, args.out or f"build/{args.configuration}")
            for cell, files in zip(cells, written):
                print(f"{cell.name}: {files['gds']} {files['spice']}")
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
