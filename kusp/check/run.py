import subprocess
import sys
import tomllib
from pathlib import Path

from .. import kit as kitmod
from . import CheckError, load, summary
from .arrays import centroid, dummies
from .ring import ring

CHECK_NAMES = ["centroid", "dummies", "ring", "lu_b", "wide_metal", "cuts"]


class CutCount:
    """The cuts check of one configuration: every landing on a listed net holds two cuts or more."""

    def __init__(self, nets):
        self.nets = nets
        self.found = set()

    def __call__(self, layout, top, kit):
        from .cuts import single_cuts

        findings, found = single_cuts(layout, top, kit, self.nets)
        self.found |= found
        return findings


def checks(cut_nets=()):
    from .rules import lu_b, wide_metal

    found = {"centroid": centroid, "dummies": dummies, "ring": ring, "lu_b": lu_b, "wide_metal": wide_metal}
    if cut_nets:
        found["cuts"] = CutCount(cut_nets)
    return found


def cut_nets_of(configuration, root):
    """The nets of signoff/NAME.own.toml's [cuts] table, whose every landing needs two cuts."""
    path = Path(root) / "signoff" / f"{configuration}.own.toml"
    if not path.is_file():
        return []
    table = tomllib.loads(path.read_text()).get("cuts")
    if table is None:
        return []
    nets = table.get("nets") if isinstance(table, dict) else None
    if set(table) != {"nets"} or not isinstance(nets, list) or not nets or not all(isinstance(net, str) and net.strip() for net in nets):
        raise CheckError(f"{path}: [cuts] needs nets, a list of net names, and nothing else: {table}")
    return nets


def cells_of(configuration, root):
    """(cell, GDS path or None) for every cell of signoff/NAME.toml, read as signoff reads it."""
    path = Path(root) / "signoff" / f"{configuration}.toml"
    if not path.is_file():
        raise CheckError(f"no configuration {configuration}: {path} does not exist")
    config = tomllib.loads(path.read_text())
    library = config.get("library", {})
    names = list(library.get("cells", []))
    layouts = {}
    for entry in config.get("cell", []):
        if entry["name"] not in names:
            names.append(entry["name"])
        if "layout" in entry:
            layouts[entry["name"]] = entry["layout"]
    found = []
    for name in names:
        pattern = layouts.get(name, library.get("layout", ""))
        found.append((name, Path(root) / pattern.replace("{cell}", name) if pattern else None))
    return found


def waivers_of(configuration, root):
    """Waivers of signoff/NAME.own.toml, each a check, a top cell and a reason, and optionally
    within: the cells under the top cell whose findings alone it waives."""
    path = Path(root) / "signoff" / f"{configuration}.own.toml"
    if not path.is_file():
        return []
    entries = tomllib.loads(path.read_text()).get("waiver", [])
    for entry in entries:
        keys = set(entry) - {"within"}
        if keys != {"check", "cell", "reason"} or entry["check"] not in CHECK_NAMES or not entry["reason"].strip():
            raise CheckError(f"{path}: a waiver needs a known check, a cell and a reason: {entry}")
        within = entry.get("within", [])
        if "within" in entry and (not isinstance(within, list) or not within or not all(isinstance(name, str) and name for name in within)):
            raise CheckError(f"{path}: a waiver's within must list the names of cells: {entry}")
    return entries


def own_checks(configuration, root=".", out=None):
    """Run every own check on every built cell of a configuration; return True when all pass."""
    out = out or sys.stdout
    kit = kitmod.Kit()
    cells = cells_of(configuration, root)
    try:
        waivers = waivers_of(configuration, root)
        cut_nets = cut_nets_of(configuration, root)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"signoff/{configuration}.own.toml cannot be read: {error}") from None
    used = set()
    passed = True
    run_checks = checks(cut_nets)
    if not cut_nets:
        print(f"cuts: not run, signoff/{configuration}.own.toml lists no nets whose landings need two cuts", file=out)
    results = {name: [] for name in run_checks}
    checked = 0
    for cell, path in cells:
        if path is None:
            print(f"{cell}: not laid out, so no own check ran on it", file=out)
            continue
        layout, top = load(path, cell)
        checked += 1
        for name, check in run_checks.items():
            findings = check(layout, top, kit)
            for index, entry in enumerate(waivers):
                if entry["check"] != name or entry["cell"] != cell:
                    continue
                hit = [finding for finding in findings if "within" not in entry or finding.cell in entry["within"]]
                if not hit:
                    continue
                used.add(index)
                where = f" in {', '.join(sorted({finding.cell for finding in hit}))}" if "within" in entry else ""
                print(f"{name}: {cell} waived{where}, {len(hit)} finding(s): {entry['reason']}", file=out)
                findings = [finding for finding in findings if finding not in hit]
            results[name] += findings
    if not checked:
        print(f"{configuration}: no cell is laid out, so no own check ran", file=out)
    for name in run_checks if checked else []:
        for finding in results[name]:
            print(finding.line(), file=out)
        print(summary(name, results[name], checked), file=out)
        passed = passed and not results[name]
    if checked and cut_nets:
        for net in cut_nets:
            if net not in run_checks["cuts"].found:
                print(f"cuts: FAIL, {net} is labelled in no checked cell, so its landings were not counted", file=out)
                passed = False
    for index, entry in enumerate(waivers):
        if index not in used:
            print(f"waiver: {entry['check']} on {entry['cell']} waives no finding of a checked cell, remove it", file=out)
            passed = False
    return passed


def check(configuration, root=".", own_only=False):
    """Own checks, then one signoff run whose verdict line and exit code pass through unchanged."""
    try:
        passed = own_checks(configuration, root)
    except CheckError as error:
        print(f"kusp check {configuration}: {error}")
        print(f"kusp check {configuration}: an own check could not run, signoff not run")
        return 1
    if not passed:
        print(f"kusp check {configuration}: own checks failed, signoff not run")
        return 1
    print(f"kusp check {configuration}: own checks passed")
    if own_only:
        return 0
    sys.stdout.flush()
    return subprocess.run(["signoff", "run", f"signoff/{configuration}.toml"], cwd=root).returncode
