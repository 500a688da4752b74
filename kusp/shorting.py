import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from .sim import corner_of
from .wiring import conv_deck, conv_runs

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["mos_tt", "mos_ss"]
SHORT_OHMS = "1m"
OPEN_OHMS = 1e12  # signoff's rshunt: a resistor at or above it is no wire

# CASES
# Each case shorts the wiring resistance of a group of nets in signoff's "rc" extraction of the
# drawn mixer: every resistor between two pieces of one listed net (NET or NET__*) becomes a
# milliohm. "rc" shorts nothing and "all" every resistor under OPEN_OHMS; "c" is the
# capacitance-only netlist that CI signs off, the second simulation that "all" is held to.
GROUPS = {
    "rc": (),
    "supplies": ("VSS", "VDD", "VDDL"),
    "tails": ("TP", "TN"),
    "if": ("IFP", "IFN"),
    "ms_mw_gates": ("GSP", "GSN", "GWP", "GWN"),
    "lo_gates": ("GLP", "GLN", "LOP", "LON"),
    "all": None,
}
# "all" against "c" at tt: the same layout with no wiring resistance against the netlist whose
# fingers are combined and whose capacitors under 0.1 fF are dropped.
SECOND_WINDOW_DB = 0.2


class ShortingError(Exception):
    pass


def _ohms(text, number):
    match = re.fullmatch(r"([-+0-9.eE]+)([munkg]?)(?:eg)?", text.lower())
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "k": 1e3, "g": 1e9}
    try:
        return float(match.group(1)) * scale[match.group(2)]
    except (AttributeError, ValueError):
        raise ShortingError(f"line {number}: no resistance in {text!r}") from None


def shorted(text, nets):
    """The netlist with the wiring resistance of the listed nets shorted (nets None: every
    resistor under OPEN_OHMS); (netlist, count of resistors shorted). A resistor line without
    two nodes and a value, and a listed net with no resistor, fail."""
    wanted = None if nets is None else {net.upper() for net in nets}
    lines, count, hit = [], 0, set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0][0] in "rR" and not words[0].startswith("*"):
            if len(words) < 4:
                raise ShortingError(f"line {number}: a resistor needs two nodes and a value: {line.strip()}")
            ohms = _ohms(words[3], number)
            first, second = (word.split("__")[0].upper() for word in words[1:3])
            if ohms < OPEN_OHMS and (wanted is None or (first == second and first in wanted)):
                words[3] = SHORT_OHMS
                line = " ".join(words)
                count += 1
                hit.add(first)
        lines.append(line)
    if wanted is not None:
        missing = sorted(wanted - hit)
        if missing:
            raise ShortingError(f"no resistor on {', '.join(missing)}, so nothing of it was shorted")
    elif not count:
        raise ShortingError("the netlist holds no resistor to short")
    return "\n".join(lines) + "\n", count


def extracted(root, folder):
    """Signoff's "rc" extraction of the drawn mixer, by `signoff extract` of a copy of
    signoff/mixer.toml whose mixer cell has parasitics "rc"; its path."""
    root = Path(root)
    text = (root / "signoff" / "mixer.toml").read_text()
    cell = re.search(r'(?m)^\[\[cell\]\]\nname = "mixer"\nparasitics = "c"\nextracted = "\$pex"\n', text)
    if not cell:
        raise ShortingError("signoff/mixer.toml has no [[cell]] mixer with parasitics \"c\" and extracted \"$pex\" to change")
    folder.mkdir(parents=True, exist_ok=True)
    config = root / "build" / "shorting.toml"
    config.write_text(text[: cell.start()] + '[[cell]]\nname = "mixer"\nparasitics = "rc"\n' + text[cell.end() :])
    done = subprocess.run(["signoff", "extract", str(config.relative_to(root)), "mixer"], cwd=root, capture_output=True, text=True)
    netlist = root / "build" / "extracted" / "mixer.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise ShortingError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-400:]}")
    kept = folder / "mixer_rc.spice"
    shutil.copy(netlist, kept)
    return kept


def run(rc_netlist, c_netlist, groups=GROUPS, corners=CORNERS, root=ROOT, workers=None, out=None):
    """The conv bench on every case at every corner; {case: {corner: figures}}, and the count
    of resistors each case shorted."""
    root = Path(root)
    limits = tomllib.loads((root / "signoff" / "mixer.limits.toml").read_text())
    options = tomllib.loads((root / "signoff" / "mixer.toml").read_text()).get("spice", {}).get("options", "")
    text = Path(rc_netlist).read_text()
    base = root / "build" / "shorting"
    jobs, counts = [], {}
    cases = dict(groups, c=None)
    for case in cases:
        folder = base / case
        folder.mkdir(parents=True, exist_ok=True)
        if case == "c":
            study, counts[case] = Path(c_netlist), 0
        else:
            study = folder / "mixer.spice"
            body, counts[case] = shorted(text, groups[case]) if groups[case] != () else (text, 0)
            study.write_text(f"* STUDY ONLY: signoff's rc extraction, wiring of {case} shorted\n" + body)
        for label in corners:
            corner = corner_of(label, limits)
            deck = with_options(conv_deck(root, corner, root / "views" / "mixer.spice", study, ShortingError), options)
            jobs.append((case, label, corner, deck, folder / label.replace(":", "_")))
    return conv_runs(root, jobs, "kusp shorting", ShortingError, workers, out), counts


def with_options(deck, options):
    """The deck with signoff's [spice] options of the mixer (KLU and the shunt that the benches
    on an extraction run with) after its title line."""
    if not options:
        return deck
    title, _, rest = deck.partition("\n")
    return f"{title}\n.options {options}\n{rest}"


def second_check(results, window=SECOND_WINDOW_DB, corner="mos_tt"):
    """The "all" case against the capacitance-only netlist at tt; outside the window it fails."""
    try:
        all_db, c_db = results["all"][corner]["gain_db"], results["c"][corner]["gain_db"]
    except KeyError:
        raise ShortingError(f"the results lack the all or the c case at {corner}") from None
    if abs(all_db - c_db) > window:
        raise ShortingError(f"every resistance shorted gives {all_db:.2f} dB where the capacitance-only netlist gives {c_db:.2f} dB, outside {window:g} dB")
    return all_db, c_db


def report(results, counts, limit_db, names, command):
    corners = list(next(iter(results.values())))
    heads = " | ".join(f"Gain {names[label]}" for label in corners)
    lines = [
        "#### Wiring resistance by group",
        "",
        f"Made by `{command}`: the conv bench on signoff's \"rc\" extraction of the drawn mixer (every finger a",
        "device), with the wiring resistance of one group of nets shorted at a time: each resistor between",
        "two pieces of one net of the group set to a milliohm (\"all\": every resistor under 1e12 ohm); \"c\"",
        f"is the capacitance-only netlist that CI signs off. The gain row's limit is {limit_db:g} dB.",
        "",
        f"| Case | Resistors shorted | {heads} | Against rc |",
        "|---|---|" + "---|" * len(corners) + "---|",
    ]
    for case in results:
        gains = " | ".join(f"{results[case][label]['gain_db']:.2f} dB" for label in corners)
        against = " / ".join(f"{results[case][label]['gain_db'] - results['rc'][label]['gain_db']:+.2f}" for label in corners)
        lines.append(f"| {case} | {counts[case] if case != 'c' else 'none (no resistor)'} | {gains} | {against} dB |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kusp.shorting", description="the conv bench on the rc extraction with one group's wiring resistance shorted at a time")
    parser.add_argument("output", help="the study's table, for the sizing report")
    args = parser.parse_args(argv)
    try:
        limits = tomllib.loads((ROOT / "signoff" / "mixer.limits.toml").read_text())
        limit = next(row["min"] for row in limits["spec"] if row["name"] == "gain")
        rc_netlist = extracted(ROOT, ROOT / "build" / "shorting")
        results, counts = run(rc_netlist, ROOT / "build" / "pex" / "mixer.spice", out=sys.stderr)
        all_db, c_db = second_check(results)
    except (ShortingError, OSError, KeyError, StopIteration) as error:
        print(f"kusp.shorting: {error}", file=sys.stderr)
        return 1
    names = {label: corner_of(label, limits)["name"] for label in CORNERS}
    text = report(results, counts, limit, names, "make shorting")
    text += f"\nWith every resistance shorted the bench gives {all_db:.2f} dB at tt, and on the capacitance-only netlist {c_db:.2f} dB.\n"
    Path(args.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
