import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

from .fingers import ReduceError, combine, number
from .rc import reduce_rc

__all__ = ["ReduceError", "combine", "extract", "main", "number", "parasitics_of", "reduce_rc"]


def parasitics_of(config, cell):
    """The parasitics that a configuration gives a cell: its own, or the library's."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReduceError(f"{config}: {error}") from None
    entry = next((item for item in settings.get("cell", []) if item.get("name") == cell), {})
    value = entry.get("parasitics", settings.get("library", {}).get("parasitics"))
    if value not in ("c", "rc"):
        raise ReduceError(f"{config} gives cell {cell} the parasitics {value!r}, not 'c' or 'rc'")
    return value


def reduced(text, parasitics):
    """(netlist, header words) of an extraction reduced for its parasitics."""
    if parasitics == "rc":
        netlist, report = reduce_rc(text)
        words = f"reduced by kusp.extract.rc: {report['fingers']} MOS fingers as {report['devices']} devices, {report['wires']} wiring resistors as {report['resistors']}, worst node resistance change {100 * report['error']:.2f} %"
        return netlist, words, report
    netlist, (fingers, devices) = combine(text)
    return netlist, f"with parallel MOS fingers combined by kusp.extract: {fingers} fingers as {devices} devices", dict(fingers=fingers, devices=devices)


def extract(cell="mixer", config="signoff/mixer.toml", folder="build/extracted", out="build/pex/mixer.spice"):
    """signoff's extraction of a drawn cell, reduced: (path, report). Fails when signoff's
    extraction fails or writes nothing."""
    parasitics = parasitics_of(config, cell)
    target = Path(folder) / f"{cell}.spice"
    target.unlink(missing_ok=True)
    try:
        command = ["signoff", "extract", "-D", "pex=", "--out", f"build/signoff/extract-{cell}", "--to", folder, config, cell]
        run = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReduceError(f"signoff extract did not run: {error}") from None
    if run.returncode != 0 or not target.exists():
        said = (run.stdout + run.stderr).strip().splitlines()
        raise ReduceError(f"signoff extract {config} {cell} exited {run.returncode} and wrote {'no ' if not target.exists() else ''}{target}: {said[-1] if said else 'nothing printed'}")
    netlist, words, report = reduced(target.read_text(), parasitics)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {target} (signoff extract {config} {cell}, parasitics {parasitics}) {words}; generated, not committed\n" + netlist)
    return out, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kusp.extract", description="reduce an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--parasitics", choices=("c", "rc"), default="c", help="what the extraction holds (default c)")
    args = parser.parse_args(argv)
    try:
        netlist, words, _ = reduced(Path(args.netlist).read_text(), args.parasitics)
    except (OSError, ReduceError) as error:
        print(f"kusp.extract: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(f"* {args.netlist} {words}\n" + netlist)
    print(f"{args.out}: {words}")
    return 0
