import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import crosscheck
from .progress import Progress
from .sim import assemble, corner_of, netlist_of, run_one

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["mos_tt", "mos_ss"]

# CASES
# Lumped wiring capacitance to VSS in fF a net. first_floorplan holds the capacitance of each
# net in signoff's "c" extraction of mixer_fp (the sum of its capacitors to every other net).
FIRST_FLOORPLAN = {
    "GSP": 54.8, "GSN": 199.0, "GWP": 184.7, "GWN": 174.1, "TP": 221.8, "TN": 211.6, "GLP": 145.9, "GLN": 135.8,
    "IFP": 263.4, "IFN": 260.0, "VGINJ": 493.4, "VLOCM": 264.6, "RFP": 85.7, "RFN": 114.1,
}
# rf_core and mixer_sym hold the same sums for signoff's "rc" extractions of the drawn RF path
# (rf_core, the wiring inside that cell alone) and of the mixer drawn whole in its symmetric
# floorplan (the cell mixer, named mixer_sym until it took the mixer's name), in
# `signoff run signoff/mixer.toml --only pex` on the layout of the
# commit that set these figures, summed by net_capacitance.
RF_CORE = {
    "GSP": 9.83, "GSN": 9.98, "GWP": 6.03, "GWN": 6.15, "TP": 33.52, "TN": 31.12, "GLP": 12.07, "GLN": 12.08,
    "IFP": 24.69, "IFN": 24.89, "RFP": 4.6, "RFN": 4.6,
}
MIXER_SYM = {
    "GSP": 19.72, "GSN": 24.4, "GWP": 20.65, "GWN": 22.47, "TP": 72.54, "TN": 62.58, "GLP": 56.64, "GLN": 42.55,
    "IFP": 324.94, "IFN": 251.84, "VGINJ": 514.88, "VLOCM": 140.56, "RFP": 4.6, "RFN": 4.63, "LOP": 5.2, "LON": 4.79,
}
CASES = {
    "schematic": {},
    "ms_gates": {net: FIRST_FLOORPLAN[net] for net in ("GSP", "GSN")},
    "mw_gates": {net: FIRST_FLOORPLAN[net] for net in ("GWP", "GWN")},
    "tails": {net: FIRST_FLOORPLAN[net] for net in ("TP", "TN")},
    "lo_gates": {net: FIRST_FLOORPLAN[net] for net in ("GLP", "GLN")},
    "first_floorplan": FIRST_FLOORPLAN,
    "budget": {"GSP": 15, "GSN": 15, "GWP": 30, "GWN": 30, "TP": 30, "TN": 30, "GLP": 50, "GLN": 50, "IFP": 100, "IFN": 100},
    "half_budget": {"GSP": 7.5, "GSN": 7.5, "GWP": 15, "GWN": 15, "TP": 15, "TN": 15, "GLP": 25, "GLN": 25, "IFP": 50, "IFN": 50},
    "rf_core": RF_CORE,
    "mixer_sym": MIXER_SYM,
}
HAND_CASE = "ms_gates"
HAND_WINDOW_DB = 0.6  # the divider alone against the conv bench, at tt


class WiringError(Exception):
    pass


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def net_capacitance(text):
    """The wiring capacitance of each net of an extracted netlist in fF: the sum of its
    capacitors to every other net, with the pieces NET__* of an "rc" extraction counted as NET
    and a capacitor between two pieces of one net left out."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC" or words[0].startswith("*"):
            continue
        if len(words) < 4:
            raise WiringError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", words[3].lower())
        try:
            value = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0) if match else None
        except ValueError:
            value = None
        if value is None:
            raise WiringError(f"line {number}: no capacitance in {words[3]!r}")
        first, second = (word.split("__")[0].upper() for word in words[1:3])
        if first == second:
            continue
        for net in (first, second):
            found[net] = found.get(net, 0.0) + value * 1e15
    return found


def nets_of(netlist):
    """Ports and nets of the mixer's subcircuit, upper case."""
    found, inside = set(), False
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "mixer":
            inside = True
            found.update(word.upper() for word in words[2:] if "=" not in word)
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xrcmv":
            nets = [word for word in words[1:] if "=" not in word][:-1]
            found.update(net.upper() for net in nets)
    if not found:
        raise WiringError("the netlist holds no subcircuit mixer")
    return found


def with_wiring(netlist, capacitances):
    """The netlist with a capacitor from each named net to VSS, inside the mixer's subcircuit."""
    known = nets_of(netlist)
    lines = []
    for index, (net, femtofarads) in enumerate(sorted(capacitances.items())):
        if net.upper() not in known:
            raise WiringError(f"the mixer has no net {net}")
        if not isinstance(femtofarads, (int, float)) or not math.isfinite(femtofarads) or femtofarads <= 0:
            raise WiringError(f"{net}: {femtofarads!r} fF is not a positive capacitance")
        lines.append(f"CWIRE{index} {net} VSS {femtofarads:g}f")
    ends = [match.start() for match in re.finditer(r"(?im)^\.ends mixer\s*$", netlist)]
    if len(ends) != 1:
        raise WiringError(f"the netlist holds {len(ends)} '.ends mixer' lines, not one")
    return netlist[: ends[0]] + "".join(line + "\n" for line in lines) + netlist[ends[0] :]


def hand_loss_db(divider, coupling_ff, wire_p_ff, wire_n_ff):
    """Gain lost by wiring at the MS gates, the coupling divider alone: each side's divider
    C/(C + Cg + Cw) against C/(C + Cg), with Cg from the probed divider, the sides averaged."""
    if not 0 < divider < 1 or coupling_ff <= 0 or min(wire_p_ff, wire_n_ff) < 0:
        raise WiringError(f"no divider of {divider} with {coupling_ff} fF coupling and {wire_p_ff}, {wire_n_ff} fF wiring")
    total = coupling_ff / divider
    loaded = (coupling_ff / (total + wire_p_ff) + coupling_ff / (total + wire_n_ff)) / 2
    return 20 * math.log10(loaded / divider)


def run(cases=CASES, corners=CORNERS, root=ROOT, workers=None, out=None):
    """The conv bench on every case at every corner; {case: {corner: figures}}."""
    root = Path(root)
    limits = tomllib.loads((root / "signoff" / "mixer.limits.toml").read_text())
    netlist = netlist_of(root, "mixer")
    text = netlist.read_text()
    base = root / "build" / "wiring"
    jobs = []
    for case, capacitances in cases.items():
        folder = base / case
        folder.mkdir(parents=True, exist_ok=True)
        study = folder / "mixer.spice"
        study.write_text("* STUDY ONLY: lumped wiring capacitance\n" + with_wiring(text, capacitances) if capacitances else text)
        for label in corners:
            corner = corner_of(label, limits)
            jobs.append((case, label, corner, conv_deck(root, corner, netlist, study, WiringError), folder / label.replace(":", "_")))
    return conv_runs(root, jobs, "kusp wiring", WiringError, workers, out)


def conv_deck(root, corner, netlist, study, error):
    """The conv bench's deck at a corner with the study's netlist where the deck includes netlist."""
    deck = assemble(root, "mixer", "conv", corner, {})
    included = f".include {Path(netlist).resolve()}"
    if included not in deck:
        raise error("the conv deck does not include the mixer's netlist")
    return deck.replace(included, f".include {Path(study).resolve()}")


def conv_runs(root, jobs, name, error, workers=None, out=None):
    """The conv bench's jobs (case, corner label, corner, deck, folder) side by side, one
    ngspice a job; {case: {corner label: figures}}, each with a gain_db."""
    progress = Progress(name, len(jobs), out) if out else None

    def one(job):
        case, label, corner, deck, folder = job
        figures = run_one(root, "mixer", "conv", deck, corner, {}, folder)
        if progress:
            progress.done(f"{case} {label}")
        return figures

    with ThreadPoolExecutor(max_workers=workers or max(1, min(len(jobs), len(os.sched_getaffinity(0))))) as pool:
        found = list(pool.map(one, jobs))
    results = {}
    for (case, label, *_), figures in zip(jobs, found):
        if "gain_db" not in figures:
            raise error(f"{case} {label}: the conv bench printed no gain_db")
        results.setdefault(case, {})[label] = figures
    return results


def hand_check(results, divider, coupling_ff, cases=CASES, window=HAND_WINDOW_DB):
    """(bench loss, hand loss) of the hand case at tt; outside the window it fails."""
    if HAND_CASE not in results or "schematic" not in results:
        raise WiringError(f"the results lack the {HAND_CASE} or the schematic case")
    bench = results[HAND_CASE]["mos_tt"]["gain_db"] - results["schematic"]["mos_tt"]["gain_db"]
    hand = hand_loss_db(divider, coupling_ff, cases[HAND_CASE]["GSP"], cases[HAND_CASE]["GSN"])
    if abs(bench - hand) > window:
        raise WiringError(f"the conv bench loses {bench:.2f} dB at the MS gates where the divider gives {hand:.2f} dB, outside {window:g} dB")
    return bench, hand


def report(results, limit_db, divider, coupling_ff, bench_loss, hand_loss, command, names, cases=CASES):
    corners = list(next(iter(results.values())))
    heads = " | ".join(f"Gain {names[label]}" for label in corners)
    lines = [
        "### Wiring capacitance at the mixer's nets",
        "",
        f"Made by `{command}`: the conv bench on the mixer's schematic with a capacitor from each named net to",
        "VSS, standing for the wiring of a layout. The first floorplan's values are each net's capacitance in",
        "signoff's \"c\" extraction of mixer_fp, and the rf_core and mixer_sym cases' in its \"rc\" extractions of rf_core and of",
        "the mixer drawn whole (mixer_sym). The gain row's limit is "
        f"{limit_db:g} dB.",
        "",
        f"| Case | Wiring, fF a net | {heads} | Loss at each corner | Least margin to the limit |",
        "|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for case, capacitances in cases.items():
        wiring = ", ".join(f"{net} {value:g}" for net, value in capacitances.items()) or "none"
        gains = " | ".join(f"{results[case][label]['gain_db']:.2f} dB" for label in corners)
        losses = " / ".join(f"{results[case][label]['gain_db'] - results['schematic'][label]['gain_db']:+.2f}" for label in corners)
        margin = min(results[case][label]["gain_db"] for label in corners) - limit_db
        lines.append(f"| {case} | {wiring} | {gains} | {losses} dB | {margin:+.2f} dB |")
    lines += [
        "",
        f"At the MS gates the coupling divider alone, {divider:.3f} by the crosscheck's probe at tt with",
        f"{coupling_ff:g} fF of coupling, gives {hand_loss:+.2f} dB for the ms_gates case, where the conv bench",
        f"gives {bench_loss:+.2f} dB.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kusp.wiring", description="the conv bench with lumped wiring capacitance at the mixer's nets")
    parser.add_argument("output", help="the study's table, for the sizing report")
    args = parser.parse_args(argv)
    try:
        limits = tomllib.loads((ROOT / "signoff" / "mixer.limits.toml").read_text())
        limit = next(row["min"] for row in limits["spec"] if row["name"] == "gain")
        sizing = tomllib.loads((ROOT / "sizing" / "mixer.toml").read_text())
        coupling = sizing["circuit"]["coupling"]["strong_ff"]
        divider = crosscheck.estimate(netlist_of(ROOT, "mixer"), ROOT / "build" / "wiring" / "probe").divider_ms
        results = run(out=sys.stderr)
        bench_loss, hand_loss = hand_check(results, divider, coupling)
    except (WiringError, crosscheck.CrossCheckError, OSError, KeyError, StopIteration) as error:
        print(f"kusp.wiring: {error}", file=sys.stderr)
        return 1
    names = {label: corner_of(label, limits)["name"] for label in CORNERS}
    text = report(results, limit, divider, coupling, bench_loss, hand_loss, "make wiring", names)
    Path(args.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
