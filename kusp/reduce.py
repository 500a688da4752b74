"""Parallel fingers of an extracted netlist combined into one device each.

An extraction writes every finger of a multi-finger transistor as a device of its own: mixer
extracts as 459 MOS fingers where its schematic has 77 transistors, and ngspice's time grows
with the number of devices it evaluates. Fingers of one model and one size whose gate, bulk and
pair of channel nets are the same become one instance of the kit's model with m equal to their
number, each finger turned so that its drain lies on the drain of the group's first finger (an
extraction may swap drain and source finger by finger), and as, ad, ps and pd the means of the
fingers' own. The kit's model passes m to the device as its multiplier, so the instance carries
the fingers' currents and capacitances exactly: junction capacitance is linear in area and
perimeter, so the mean times m is the sum. The fingers are not made one device of ng fingers,
because the kit's model card scales a finger's outer fringe capacitance by 1/ng, which would drop
part of what every extracted finger has. Over mismatch the kit's threshold and mobility terms
scale with 1/sqrt(m*w*l), as for the fingers' mean; its absolute width and length terms are drawn
once for the group. Every other line (capacitors, resistors, MIM capacitors) passes unchanged,
but for two further cuts of ngspice's work on the tight two-tone runs:
- a shorted dummy is dropped: a transistor whose four terminals lie on one net carries nothing,
  and an rppd segment whose two ends lie on one (floating) net carries no current; that drops
  the segment's own body capacitance from its floating net, and LVS drops the same dummies;
- a capacitor under CTHRESH (0.1 fF) is dropped, as an extractor's coupling threshold does:
  in the mixer, 825 of 1,603 capacitors, 1 % of the capacitance.
Each took about 7 % off a twotone run at tt (291 against 272 and 270 CPU s, side by side), and
both together moved the mixer's figures by 0.04 dB of gain (up) and 0.05 dB of IIP3 (down) at
most (README, Times).
This is the reduction of parallel devices that LVS makes before it compares sizes.

    python3 -m kusp.reduce IN.spice OUT.spice
    kusp extract mixer        signoff's extraction of the drawn mixer, then this reduction

`kusp extract mixer` runs `signoff extract -D pex= signoff/mixer.toml mixer` (Magic's extraction with
the parasitics of that configuration, and its match against the schematic) and writes the
reduced netlist to build/pex/mixer.spice, the mixer cell's `extracted` netlist in
signoff/mixer.toml, on which signoff runs the benches.
"""

import argparse
import subprocess
import sys
from pathlib import Path

from . import decks

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("as", "ad", "ps", "pd")
CTHRESH = 0.1e-15  # F: capacitors under this are dropped


class ReduceError(Exception):
    pass


def number(text):
    """A SPICE number with its scale letter ('2.04p', '6u', '1e15') as a float (kusp.decks)."""
    try:
        return decks.number(text, "a value")
    except decks.DeckError as error:
        raise ReduceError(str(error)) from None


def mos_of(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    models = [index for index, word in enumerate(words) if word.lower() in MOS]
    if not models:
        return None
    if models != [5]:
        raise ReduceError(f"'{line}' is not four nets and the model")
    parameters = {}
    for word in words[6:]:
        key, equal, value = word.partition("=")
        if not equal or not value:
            raise ReduceError(f"'{line}': '{word}' is not a parameter")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ReduceError(f"'{line}' has no {key}")
    return words[0], words[1:5], words[5].lower(), parameters


def combine(text):
    """The netlist with each group of parallel fingers one device, and (fingers, devices)."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ReduceError("the netlist continues a line with '+', which this reduction does not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ReduceError("the netlist holds no .subckt")
    groups, order, out, fingers = {}, [], [], 0
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "c":
            if len(words) < 4:
                raise ReduceError(f"'{line}' is not two nets and a value")
            if number(words[3]) < CTHRESH:
                continue
        if words and words[0][0].lower() == "x" and "rppd" in [word.lower() for word in words]:
            if len(words) < 5:
                raise ReduceError(f"'{line}' is not an rppd segment")
            if words[1].lower() == words[2].lower():
                continue
        mos = mos_of(line)
        if mos is None:
            out.append(line)
            continue
        fingers += 1
        if len({net.lower() for net in mos[1]}) == 1:
            continue
        name, (drain, gate, source, bulk), model, parameters = mos
        if number(parameters.get("m", "1")) != 1:
            raise ReduceError(f"{name}: m={parameters['m']} on an extracted finger")
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in ("w", "m", *JUNCTION)))
        key = (model, gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())), round(number(parameters["w"]), 15), others)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "w": parameters["w"], "others": others, "m": 0, **{j: 0.0 for j in JUNCTION}}
            order.append(key)
            out.append(key)
        group = groups[key]
        turned = drain.lower() != group["nets"][0].lower()
        group["m"] += 1
        for j in JUNCTION:
            value = number(parameters.get(j, "0"))
            if turned:
                j = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[j]
            group[j] += value
    written = []
    for item in out:
        if isinstance(item, str):
            written.append(item)
            continue
        group = groups[item]
        words = [group["name"], *group["nets"], group["model"], f"w={group['w']}"]
        words += [f"{key}={value}" for key, value in group["others"]]
        words += [f"{j}={group[j] / group['m']:.6g}" for j in JUNCTION if group[j] > 0]
        words.append(f"m={group['m']}")
        written.append(" ".join(words))
    return "\n".join(written) + "\n", (fingers, len(order))


def extract(cell="mixer", config="signoff/mixer.toml", folder="build/extracted", out="build/pex/mixer.spice"):
    """signoff's extraction of a drawn cell with its parallel fingers combined: (path, fingers,
    devices). Fails when signoff's extraction fails or writes nothing."""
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
    reduced, (fingers, devices) = combine(target.read_text())
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {target} (signoff extract {config} {cell}) with parallel MOS fingers combined by kusp.reduce: {fingers} fingers as {devices} devices; generated, not committed\n"
    out.write_text(header + reduced)
    return out, fingers, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="combine the parallel MOS fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        reduced, (fingers, devices) = combine(text)
    except (OSError, ReduceError) as error:
        print(f"kusp.reduce: {error}", file=sys.stderr)
        return 1
    header = f"* {args.netlist} with parallel MOS fingers combined by kusp.reduce: {fingers} fingers as {devices} devices\n"
    Path(args.out).write_text(header + reduced)
    print(f"{args.out}: {fingers} MOS fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
