import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .progress import Progress

SECTIONS = {"mos_tt": "tt", "mos_ss": "ss", "mos_ff": "ff", "mos_sf": "sf", "mos_fs": "fs"}
RES_SECTIONS = {None: "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAP_SECTIONS = {None: "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
RUN_TIMEOUT = 3600
ALIASES = {"iip3": "twotone"}  # the user's names for benches
MODULES = ("spectrum", "rooms")  # imported by the benches, not benches themselves


class SimError(Exception):
    pass


def corner_of(name, limits):
    """Conditions of a kit corner section: the specification's corner of that process, or typical conditions.

    SECTION:TEMP:VDD, such as mos_ss:-40:1.14, keeps the section's resistors and capacitors and
    sets the temperature and supply.
    """
    section, *conditions = name.split(":")
    if section not in SECTIONS or len(conditions) not in (0, 2):
        raise SimError(f"unknown corner {name!r} (one of {', '.join(SECTIONS)}, or SECTION:TEMP:VDD)")
    process = SECTIONS[section]
    found = next((dict(corner) for corner in limits["corner"] if corner["process"] == process), None)
    found = found or {"name": process, "process": process, "vdd": 1.2, "temp": 27}
    if conditions:
        try:
            temp, vdd = float(conditions[0]), float(conditions[1])
        except ValueError:
            raise SimError(f"corner {name!r}: temperature and supply must be numbers") from None
        found.update(name=f"{process}_{conditions[0]}c_{conditions[1]}v", temp=temp, vdd=vdd)
    return dict(found, section=section, label=name)


def header(corner, seed=None):
    """Kit sections and conditions of one corner, as signoff heads a deck.

    With a seed, the sections are the kit's mismatch sections and ngspice draws the mismatch
    from that seed, as signoff does for a row's samples.
    """
    suffix = "" if seed is None else "_mismatch"
    lines = [
        f".lib cornerMOSlv.lib {corner['section']}{suffix}",
        f".lib cornerRES.lib {RES_SECTIONS[corner.get('res')]}{suffix}",
        f".lib cornerCAP.lib {CAP_SECTIONS[corner.get('cap')]}{suffix}",
    ]
    if seed is not None:
        if not isinstance(seed, int) or seed < 1:
            raise SimError(f"seed {seed!r} is not a whole number from 1")
        lines.append(f".option seed={seed}")
    return lines + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]


def bench_kind(root, bench):
    """'deck' for benches/NAME.sp, 'command' for a script benches/NAME.py that writes its own decks."""
    folder = Path(root) / "benches"
    if (folder / f"{bench}.sp").is_file():
        return "deck"
    if (folder / f"{bench}.py").is_file() and not bench.endswith("_post") and bench not in MODULES:
        return "command"
    known = sorted(path.stem for path in folder.glob("*.sp")) + sorted(
        path.stem for path in folder.glob("*.py") if not path.stem.endswith("_post") and path.stem not in MODULES
    )
    raise SimError(f"unknown bench {bench!r} (one of {', '.join(known)})")


def netlist_of(root, cell):
    netlist = Path(root) / "views" / f"{cell}.spice"
    if not netlist.is_file():
        raise SimError(f"no cell {cell!r}: {netlist} does not exist")
    return netlist


def assemble(root, cell, bench, corner, params, seed=None):
    """The bench deck for one corner: title, kit sections, conditions, the cell's netlist, then the bench.

    A command bench gets the header alone, since it writes its own decks around the netlist.
    """
    kind = bench_kind(root, bench)
    netlist = netlist_of(root, cell)
    if kind == "command":
        return "\n".join(header(corner, seed)) + "\n"
    deck = Path(root) / "benches" / f"{bench}.sp"
    title, *body = deck.read_text().splitlines()
    body = [line.replace("$ROOT", str(Path(root).resolve())) for line in body if not line.lower().startswith(".param vdd")]
    overrides = "".join(f" {key}={value}" for key, value in params.items())
    lines = [title, *header(corner, seed), f".include {netlist.resolve()}", *body]
    text = "\n".join(lines) + "\n"
    if overrides:
        text = text.replace("\n.control", f"\n.param{overrides}\n.control", 1)
    return text


def figures_of(text):
    """NAME = VALUE lines of a bench's output; a name printed more than once (the twotone
    bench's iip3_dbm, once a level) keeps every value, in order, as a list."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in found:
                found[name] = (found[name] if isinstance(found[name], list) else [found[name]]) + [value]
            else:
                found[name] = value
    return found


def run_command(root, cell, bench, deck, corner, params, folder, env, seed=None):
    """A command bench, run from the project's root with signoff's environment."""
    (folder / "header.spice").write_text(deck)
    env.update(
        SIGNOFF_HEADER=str((folder / "header.spice").resolve()),
        SIGNOFF_NETLIST=str(netlist_of(root, cell).resolve()),
        SIGNOFF_CORNER=corner["name"],
        SIGNOFF_PROCESS=corner["process"],
        SIGNOFF_VDD=str(corner["vdd"]),
        SIGNOFF_TEMP=str(corner["temp"]),
    )
    env.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()})
    if seed is not None:
        env["SIGNOFF_SEED"] = str(seed)
    script = Path(root) / "benches" / f"{bench}.py"
    done = subprocess.run([sys.executable, str(script)], cwd=root, env=env, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimError(f"{corner['label']}: {script.name} failed in {folder}: {done.stderr.strip()}")
    figures = figures_of(done.stdout)
    if not figures:
        raise SimError(f"{corner['label']}: the bench printed no figure, see {folder / 'run.log'}")
    return figures


def run_one(root, cell, bench, deck, corner, params, folder, seed=None):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder.resolve()))
    kit_root = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit_root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    if bench_kind(root, bench) == "command":
        return run_command(root, cell, bench, deck, corner, params, folder, env, seed)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error") or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        raise SimError(f"{corner['label']}: ngspice failed in {folder}: {errors[0] if errors else f'exit {result.returncode}'}")
    figures = figures_of(log)
    post = Path(root) / "benches" / f"{bench}_post.py"
    if post.is_file():
        done = subprocess.run([sys.executable, str(post)], cwd=root, env=env, capture_output=True, text=True, timeout=RUN_TIMEOUT)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SimError(f"{corner['label']}: {post.name} failed in {folder}: {done.stderr.strip()}")
        figures.update(figures_of(done.stdout))
    if not figures:
        raise SimError(f"{corner['label']}: the bench printed no figure, see {folder / 'run.log'}")
    return figures


def simulate(cell, bench, corners, root=".", params=None, workers=None, tag=None, out=None):
    """Every corner of a bench on a cell's schematic, one ngspice thread a run, in parallel.

    Every deck is assembled before any run folder is made, so a refused call writes nothing.
    """
    bench = ALIASES.get(bench, bench)
    limits = tomllib.loads((Path(root) / "signoff" / "mixer.limits.toml").read_text())
    chosen = [corner_of(name, limits) for name in corners]
    params = dict(params or {})
    decks = [assemble(root, cell, bench, corner, params) for corner in chosen]
    label = tag or "_".join(f"{key}{value}" for key, value in params.items()) or "default"
    folders = [Path(root) / "build" / "sim" / cell / bench / label / corner["label"].replace(":", "_") for corner in chosen]
    progress = Progress(f"kusp sim {cell} {bench}", len(chosen), out) if out else None

    def one(item):
        corner, deck, folder = item
        figures = run_one(root, cell, bench, deck, corner, params, folder)
        if progress:
            progress.done(corner["label"])
        return figures

    with ThreadPoolExecutor(max_workers=workers or min(len(chosen), os.cpu_count() or 1)) as pool:
        results = list(pool.map(one, zip(chosen, decks, folders)))
    return dict(zip(corners, results))


def cell(value):
    return " / ".join(f"{item:.5g}" for item in value) if isinstance(value, list) else f"{value:.5g}"


def table(results):
    corners = list(results)
    names = list(dict.fromkeys(name for figures in results.values() for name in figures))
    width = max([len(name) for name in names] + [6])
    lines = [f"{'figure':<{width}}  " + "  ".join(f"{corner:>12}" for corner in corners)]
    for name in names:
        cells = [f"{cell(results[corner][name]):>12}" if name in results[corner] else f"{'':>12}" for corner in corners]
        lines.append(f"{name:<{width}}  " + "  ".join(cells))
    return "\n".join(lines)
