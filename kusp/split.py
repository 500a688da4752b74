"""The IM3 split of the mixer: the two-tone run at the upper level with an ideal quad, then with an
ideal tail, beside the whole circuit (design review of the first plan, second review, finding 11).

A study, not a signed-off bench: the ideal elements live in the study's decks only.

- ideal quad: the tail nodes TP and TN are held by voltage sources at the tail node's average
  with the LO running (the supply bench's tail_v, some 75 mV above the operating point), and
  their currents are steered into IFP and IFN by behavioural sources with the LO's sign (a tanh
  of the gate voltage difference, linear in the current). What IM3 is left comes from MS, MW,
  their coupling and bias, and the output (loads, injection, common-mode loop).
- ideal tail: MS and MW keep their gates (so the coupling divider still sees their
  capacitance) but their drains go to a held node, and the current into each tail node is a
  linear function of the gate voltages, from the currents, gate voltages and gm that the
  ideal-quad run averaged over its window. What IM3 is left comes from the quad and the output.
"""
import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .progress import Progress
from .sim import corner_of, header, simulate

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["mos_tt", "mos_ss", "mos_ff"]
QUAD = ("XQPP", "XQPN", "XQNP", "XQNN")
TAIL = {"TP": ("XMSP", "XMWP"), "TN": ("XMSN", "XMWN")}
GATES = {"XMSP": "GSP", "XMWP": "GWP", "XMSN": "GSN", "XMWN": "GWN"}
STEER_V = 0.05  # the tanh's scale: the LO at the gates is about 0.23 V a side
AVERAGES = [f"{name.lower()}_{kind}" for name in GATES for kind in ("id", "gm", "vg")]


class SplitError(Exception):
    pass


def twotone():
    sys.path.insert(0, str(ROOT / "benches"))
    import twotone as bench  # noqa: E402

    return bench


def ideal_quad(netlist, vtail):
    """The mixer's netlist with the quad replaced by tail nodes held at vtail and steered currents."""
    lines = netlist.splitlines()
    kept = [line for line in lines if line.split()[:1] and line.split()[0].upper() in QUAD]
    if len(kept) != len(QUAD):
        raise SplitError(f"the netlist holds {len(kept)} of the quad's four devices")
    steer = f"tanh((v(GLP)-v(GLN))/{STEER_V})"
    study = [
        "* STUDY ONLY: ideal quad, the tail nodes held at their average with the LO running",
        f"VHTP TP 0 {vtail:.6g}",
        f"VHTN TN 0 {vtail:.6g}",
        f"BQP IFP 0 I=(-i(VHTP)*(1+{steer}) - i(VHTN)*(1-{steer}))/2",
        f"BQN IFN 0 I=(-i(VHTP)*(1-{steer}) - i(VHTN)*(1+{steer}))/2",
    ]
    return insert(strip(lines, QUAD), study)


def ideal_tail(netlist, vtail, averages):
    """The mixer's netlist with MS and MW made linear about the averaged operating point, their
    drains held at vtail."""
    lines = netlist.splitlines()
    out, found = [], set()
    for line in lines:
        words = line.split()
        if words and words[0].upper() in GATES:
            found.add(words[0].upper())
            words[1] = "THELD"
            line = " ".join(words)
        out.append(line)
    if found != set(GATES):
        raise SplitError(f"the netlist lacks {', '.join(sorted(set(GATES) - found))}")
    study = ["* STUDY ONLY: ideal tail, MS and MW linear about their averaged operating point", f"VHELD THELD 0 {vtail:.6g}"]
    for node, devices in TAIL.items():
        terms = []
        for device in devices:
            name = device.lower()
            terms.append(f"{averages[f'{name}_id']:.6e}+{averages[f'{name}_gm']:.6e}*(v({GATES[device]})-{averages[f'{name}_vg']:.6e})")
        study.append(f"BT{node} {node} 0 I={' + '.join(terms)}")
    return insert(out, study)


def strip(lines, names):
    return [line for line in lines if not (line.split()[:1] and line.split()[0].upper() in names)]


def insert(lines, study):
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise SplitError(f"the netlist holds {len(ends)} .ends lines, not one")
    return "\n".join(lines[: ends[0]] + study + lines[ends[0] :]) + "\n"


def control(bench, averaging):
    """The two-tone deck's control block without the quad's and MS's rooms, which the study's decks lack."""
    window = f"from={bench.START:g} to={bench.STOP:g}"
    devices = [f"@n.xdut.{name.lower()}.nsg13_lv_nmos" for name in GATES]
    # A device's parameter is a vector over time only when it is saved before the run;
    # unsaved, it holds the last point's value.
    saved = " ".join(f"{device}[{kind}]" for device in devices for kind in ("ids", "gm")) if averaging else ""
    lines = [".control", "set num_threads=1", "set xtrtol=1e9"]
    if averaging:
        lines.append(f"save all {saved}")
    lines += [f"tran 10p {bench.STOP:g} {bench.START - 1e-8:g} 10p", "let vif = v(IFP) - v(IFN)", "wrdata if.wave vif"]
    if averaging:
        for (name, gate), device in zip(GATES.items(), devices):
            lines += [
                f"meas tran {name.lower()}_id avg {device}[ids] {window}",
                f"meas tran {name.lower()}_gm avg {device}[gm] {window}",
                f"meas tran {name.lower()}_vg avg v(xdut.{gate}) {window}",
            ]
    return "\n".join(lines + [".endc", ".end"])


def deck(bench, corner_header, netlist, dbm, trim, codes, averaging=False):
    text = bench.DECK
    text = text[: text.index(".control")] + control(bench, averaging).replace("{", "{{").replace("}", "}}") + "\n"
    amplitude = bench.amplitude_of(dbm)
    return text.format(
        run="IM3 split study", dbm=dbm, header=corner_header, netlist=netlist, trim=trim,
        trim_bias=codes[0], trim_bleed=codes[1], amplitude=amplitude, negative=-amplitude,
    )


def run(corners=CORNERS, root=ROOT, workers=None, out=None):
    """Per corner: the whole circuit and the ideal quad, then the ideal tail; IIP3 at the upper level."""
    bench = twotone()
    sizing = tomllib.loads((root / "sizing" / "mixer.toml").read_text())
    limits = tomllib.loads((root / "signoff" / "mixer.limits.toml").read_text())
    dbm = sizing["conditions"]["upper_dbm"]
    codes = (sizing["weak"]["code"], sizing["circuit"]["bleed"]["code"])
    netlist = (root / "views" / "mixer.spice").read_text()
    trim = bench.trim_block()
    progress = Progress("kusp split", 3 * len(corners), out) if out else None
    base = root / "build" / "split"

    def one(job):
        label, variant, text, averaging = job
        folder = base / label.replace(":", "_")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{variant}.spice").write_text(text)
        body = deck(bench, str((folder / "header.spice").resolve()), str((folder / f"{variant}.spice").resolve()), dbm, trim, codes, averaging)
        path, log = bench.run(folder, variant, body)
        result = bench.level(path, path / "if.wave", dbm)
        if averaging:
            result["averages"] = {name: bench.measured(log, name) for name in AVERAGES}
        if progress:
            progress.done(f"{label} {variant}")
        return result

    for label in corners:
        folder = base / label.replace(":", "_")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text("\n".join(header(corner_of(label, limits))) + "\n")
    tail = {}
    for label, figures in simulate("mixer", "supply", corners, root, tag="split").items():
        if "tail_v" not in figures:
            raise SplitError(f"{label}: the supply bench printed no tail_v")
        tail[label] = figures["tail_v"]
    first = [(label, variant, text, variant == "ideal_quad") for label in corners for variant, text in (("whole", netlist), ("ideal_quad", ideal_quad(netlist, tail[label])))]
    with ThreadPoolExecutor(max_workers=workers or len(first)) as pool:
        found = dict(zip([(job[0], job[1]) for job in first], pool.map(one, first)))
    second = [(label, "ideal_tail", ideal_tail(netlist, tail[label], found[(label, "ideal_quad")]["averages"]), False) for label in corners]
    with ThreadPoolExecutor(max_workers=workers or len(second)) as pool:
        found.update(zip([(job[0], job[1]) for job in second], pool.map(one, second)))
    results = {label: {variant: found[(label, variant)] for variant in ("whole", "ideal_quad", "ideal_tail")} for label in corners}
    for label in corners:
        results[label]["tail_v"] = tail[label]
    return results, dbm


def larger_source(ideal_quad, ideal_tail):
    """The part that makes more IM3: what is left in the run with the lower intercept.

    The ideal-quad run keeps the tail's IM3 and the ideal-tail run the quad's (with the output).
    """
    return "tail" if ideal_quad < ideal_tail else "quad and output"


def combine(whole, ideal_quad, ideal_tail):
    """Whether the two parts' IM3 add or partly cancel in the whole circuit.

    The whole circuit under the lower of the two parts' intercepts adds; above it, the parts
    are opposed and partly cancel.
    """
    return "opposed" if whole > min(ideal_quad, ideal_tail) else "adding"


def table(results, dbm, command):
    lines = [
        "### IM3 split",
        "",
        f"Made by `{command}`: the twotone deck at {dbm:g} dBm a tone, at the default trim codes, on the",
        "whole circuit, with an ideal quad (tail nodes held at their average with the LO running, their currents",
        "steered by the LO's sign) and with an ideal tail (MS and MW linear about the operating point",
        "that the ideal-quad run averaged). IIP3 at this one level; the ideal elements live in the",
        "study's decks only.",
        "",
        "| corner | tail held at V | whole dBm | ideal quad dBm | ideal tail dBm | fundamental, ideal quad over whole dB | fundamental, ideal tail over whole dB | larger IM3 source | the parts' IM3 |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for label, runs in results.items():
        whole, quad, tail = (runs[name]["iip3"] for name in ("whole", "ideal_quad", "ideal_tail"))
        lifts = [20 * math.log10(runs[name]["fund"] / runs["whole"]["fund"]) for name in ("ideal_quad", "ideal_tail")]
        lines.append(
            f"| {label} | {runs['tail_v']:.3f} | {whole:+.2f} | {quad:+.2f} | {tail:+.2f} | {lifts[0]:+.2f} | {lifts[1]:+.2f} | "
            f"{larger_source(quad, tail)} | {combine(whole, quad, tail)} |"
        )
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kusp.split", description="the mixer's IM3 split: ideal quad, then ideal tail")
    parser.add_argument("out", help="markdown table to write, such as sizing/im3_split.md")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    try:
        results, dbm = run(args.corners.split(","), workers=args.workers, out=sys.stdout)
    except Exception as error:  # a failed study writes nothing
        print(f"kusp.split: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(table(results, dbm, f"python3 -m kusp.split {args.out}"))
    print(f"kusp.split: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
