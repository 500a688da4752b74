#!/usr/bin/env python3
"""The mixer's double-sideband noise figure at 10 MHz IF."""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402
from rooms import BenchError  # noqa: E402
from spectrum import SpectrumError, amplitudes  # noqa: E402
from supply import DECK as SUPPLY, held_trim, number, run  # noqa: E402

sys.path.insert(0, str(ROOT))
from kusp.trim import TrimError, defaults  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0  # K, the noise figure's reference temperature
SOURCE_OHMS = 50.0  # each side of the 100 ohm differential source

LO_HZ = 2.4e9
RF_HZ = 2.41e9
IF_HZ = 10e6
EMF_V = 4.4721e-3  # each side's EMF peak: -40 dBm available from 100 ohm differential
PHASES = 16
WINDOW = (160e-9, 260e-9)  # pass 1: 240 LO periods, one IF period
SETTLE = 160e-9  # pass 3: past a LOAD at 82 ns, then five time constants of the LO gate bias
# Pass 3 runs RECORDS transients side by side, each with its own seed and folder, and records
# RECORD_STEPS noise steps after SETTLE in each (0.5 us: bins of 2 MHz, five in the band, 40 over
# the records).
RECORDS = 8
RECORD_STEPS = 20000
NOISE_SEED = 1  # the first record's; record i draws from NOISE_SEED + i
# The noise is drawn here (numpy, a fixed seed a record) and read by an XSPICE filesource, one
# sample a step of NT, joined linearly. ngspice's own TRNOISE drew other values on each run
# whatever rndseed said (ngspice-45), and its steps are breakpoints, after each of which the
# transient restarts at a tenth of the step. A white sequence joined linearly has sinc^4(f NT)
# of its low-frequency density at f, 0.1 dB down at 2.41 GHz, which each source's scale makes up
# at its kind's frequency.
NT = 25e-12
BAND = (5e6, 15e6)

# The noisy elements, found by the nets on their terminals so that the bench runs on the
# schematic and on an extracted netlist alike: a schematic instance's name, where its noise
# reaches the IF, and its model with its gate and channel nets (a transistor) or its two ends
# (a resistor). An extraction may give a transistor as several devices (fingers) and a resistor
# as a chain of segments in series; each is then a noisy element of its own.
DEVICES = {
    "XMSP": ("RF", "sg13_lv_nmos", "gsp", "tp", "vss"), "XMSN": ("RF", "sg13_lv_nmos", "gsn", "tn", "vss"),
    "XMWP": ("RF", "sg13_lv_nmos", "gwp", "tp", "vss"), "XMWN": ("RF", "sg13_lv_nmos", "gwn", "tn", "vss"),
    "XPBP": ("RF", "sg13_lv_pmos", "vbb", "tp", "vdd"), "XPBN": ("RF", "sg13_lv_pmos", "vbb", "tn", "vdd"),
    "XPBP0": ("RF", "sg13_lv_pmos", "vbb", "dbp0", "vdd"), "XPBP1": ("RF", "sg13_lv_pmos", "vbb", "dbp1", "vdd"),
    "XPBP2": ("RF", "sg13_lv_pmos", "vbb", "dbp2", "vdd"), "XPBN0": ("RF", "sg13_lv_pmos", "vbb", "dbn0", "vdd"),
    "XPBN1": ("RF", "sg13_lv_pmos", "vbb", "dbn1", "vdd"), "XPBN2": ("RF", "sg13_lv_pmos", "vbb", "dbn2", "vdd"),
    "XQPP": ("QUAD", "sg13_lv_nmos", "glp", "ifp", "tp"), "XQPN": ("QUAD", "sg13_lv_nmos", "gln", "ifn", "tp"),
    "XQNP": ("QUAD", "sg13_lv_nmos", "gln", "ifp", "tn"), "XQNN": ("QUAD", "sg13_lv_nmos", "glp", "ifn", "tn"),
    "XPIP": ("IF", "sg13_lv_pmos", "vginj", "ifp", "vddl"), "XPIN": ("IF", "sg13_lv_pmos", "vginj", "ifn", "vddl"),
}
RESISTORS = {
    "XRBSP": ("RF", "vbs", "gsp"), "XRBSN": ("RF", "vbs", "gsn"), "XRBWP": ("RF", "vbw", "gwp"), "XRBWN": ("RF", "vbw", "gwn"),
    "XRLDP": ("IF", "vddl", "ifp"), "XRLDN": ("IF", "vddl", "ifn"), "XRSP": ("IF", "ifp", "cms"), "XRSN": ("IF", "ifn", "cms"),
}
NOISY = {name: rule[0] for name, rule in {**DEVICES, **RESISTORS}.items()}
DENSITY_HZ = {"RF": RF_HZ, "QUAD": RF_HZ, "IF": IF_HZ}
MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}  # model: terminals
PASSIVE = ("cap_cmim",)  # other models of the mixer, which make no noise here
NOISE_BETWEEN = {"sg13_lv_nmos": (0, 2), "sg13_lv_pmos": (0, 2), "rppd": (0, 1)}  # drain and source, or the two ends

PASS1_CONTROL = f"""
.control
set num_threads=1
set filetype=ascii
tran 5p {WINDOW[1]:g} 0 10p
write pass1.raw {{vectors}}
.endc
.end
"""

PASS3_CONTROL = f"""
.control
set num_threads=1
set filetype=ascii
save v(IFP) v(IFN)
tran 10p {{stop:g}} {SETTLE:g} 10p
let vif = v(IFP) - v(IFN)
write pass3.raw vif
.endc
.end
"""


# THE NETLIST


def net_of(node):
    """A node's net in lower case: an extraction with resistance names the pieces of a net NET__*."""
    return node.split("__", 1)[0].lower()


def elements(netlist_text, devices=DEVICES, resistors=RESISTORS, cell="mixer"):
    """The cell's ports, and each noisy element's terminals, model, parameters, kind and the
    schematic instance it stands for, keyed by its own name, from the cell's subcircuit (a
    netlist may hold others). Nets match in any case, and on any piece of the net. A transistor is every device of its model
    with its gate on the gate net and its channel between the two nets, either way round; a
    resistor is the one chain of rppd segments from one end to the other through nets that
    touch nothing but two segments' ends (and capacitors)."""
    ports, lines = None, []
    inside = False
    for raw in netlist_text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 2 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0].lower() == "x":
            model = next((word for word in words[1:] if word.lower() in MODELS or word.lower() in PASSIVE), None)
            if model is None:
                raise BenchError(f"{words[0]} names none of the models {', '.join([*MODELS, *PASSIVE])}")
            at = words.index(model)
            if model.lower() in MODELS and at - 1 != MODELS[model.lower()]:
                raise BenchError(f"{words[0]} has {at - 1} terminals, not the {MODELS[model.lower()]} of {model}")
            lines.append((words[0], words[1:at], model.lower(), words[at + 1 :]))
    if ports is None:
        raise BenchError(f"the netlist holds no .subckt {cell}")
    found, missing = {}, []
    for name, (kind, model, gate, one, other) in devices.items():
        matched = [line for line in lines if line[2] == model and net_of(line[1][1]) == gate and {net_of(line[1][0]), net_of(line[1][2])} == {one, other}]
        if not matched:
            missing.append(name)
        for line in matched:
            found[line[0].upper()] = {"nodes": line[1], "model": model, "params": line[3], "kind": kind, "of": name}
    # Resistor ends, and the nets that anything but a segment's end touches.
    segments = [line for line in lines if line[2] == "rppd"]
    ends, others = {}, set()
    for line in lines:
        terminals = [net_of(node) for node in line[1]]
        if line[2] == "rppd":
            for node in terminals[:2]:
                ends.setdefault(node, []).append(line)
            others.add(terminals[2])
        else:
            others.update(terminals)
    port_nets = {port.lower() for port in ports}

    def inner(node):
        return len(ends.get(node, [])) == 2 and node not in others and node not in port_nets

    for name, (kind, one, other) in resistors.items():
        chains = []
        for first in ends.get(one, []):
            chain, node, segment = [first], one, first
            while True:
                a, b = (net_of(terminal) for terminal in segment[1][:2])
                node = b if a == node else a
                if node == other or not inner(node):
                    break
                segment = next(line for line in ends[node] if line is not segment)
                if segment in chain:
                    break
                chain.append(segment)
            if node == other:
                chains.append(chain)
        if len(chains) > 1:
            raise BenchError(f"{len(chains)} chains of rppd segments join {one} and {other}, where {name} is one resistor")
        if not chains:
            missing.append(name)
            continue
        for line in chains[0]:
            found[line[0].upper()] = {"nodes": line[1], "model": "rppd", "params": line[3], "kind": kind, "of": name}
    if missing:
        raise BenchError(f"the netlist holds no {', '.join(missing)}")
    return ports, found


def top_node(node, ports, pins):
    """The bench's name of a subcircuit node: the pin it is wired to, or xdut.NODE inside."""
    for port, pin in zip(ports, pins):
        if port.upper() == node.upper():
            return pin
    return f"xdut.{node}"


def dut_pins(supply_text):
    for line in supply_text.splitlines():
        words = line.split()
        if words and words[0].upper() == "XDUT":
            return words[1:-1]
    raise BenchError("the supply bench has no Xdut line")


# READING


def read_raw(path):
    """Vectors of an ngspice ASCII raw file's first plot, by lower-case name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror or error}") from None
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        at = lines.index("Variables:")
        names = [lines[at + 1 + index].split()[1].lower() for index in range(variables)]
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ngspice ASCII raw file") from None
    numbers = " ".join(lines[start:]).split()
    if len(numbers) < points * (variables + 1):
        raise BenchError(f"{path} holds {len(numbers)} numbers, fewer than {points} points of {variables} vectors")
    try:
        table = np.array([float(word.split(",")[0]) for word in numbers[: points * (variables + 1)]]).reshape(points, variables + 1)
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table[:, 1:])):
        raise BenchError(f"{path} holds a value that is not finite")
    return {name: table[:, 1 + index] for index, name in enumerate(names)}


# PASS 1: GAIN AND PHASES


def phase_table(time, values, period=1 / LO_HZ, phases=PHASES, window=WINDOW):
    """The values at phases points of the period, each the mean over the window's whole periods."""
    periods = (window[1] - window[0]) / period
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise BenchError(f"the window holds {periods:g} periods, not a whole number")
    if time[0] > window[0] or time[-1] < window[1] - 1e-15:
        raise BenchError(f"the run spans {time[0]:g} to {time[-1]:g} s, not the window {window[0]:g} to {window[1]:g} s")
    count = round(periods)
    starts = window[0] + period * np.arange(count)
    return [float(np.mean(np.interp(starts + period * index / phases, time, values))) for index in range(phases)]


def conversion_gain(time, vif, emf):
    """IF amplitude at 10 MHz over the differential EMF's amplitude at 2.41 GHz, in the window."""
    try:
        out = amplitudes(time, vif, [IF_HZ], *WINDOW)[IF_HZ]
        into = amplitudes(time, emf, [RF_HZ], *WINDOW)[RF_HZ]
    except SpectrumError as error:
        raise BenchError(str(error)) from None
    if not (out > 0 and into > 0):
        raise BenchError(f"no tone to take a gain from: IF {out:g} V, EMF {into:g} V")
    return out / into


# PASS 2: ISLANDS


def island_deck(header, table, found, phases=PHASES):
    """Each element once per phase, terminals at that phase's voltages, drain current sensed into OUT."""
    # ngspice runs no .noise with KLU, which a configuration's options may give in the header,
    # so the islands take the sparse solver after it.
    lines = ["islands: the noisy elements at their terminal voltages, one copy per LO phase", f".include {header}", ".option sparse"]
    first = True
    for name, element in found.items():
        for phase in range(phases):
            tag = f"{name.lower()}_{phase}"
            nodes = [f"{tag}_{index}" for index in range(len(element["nodes"]))]
            lines.append(f"XI_{tag} {' '.join(nodes)} {element['model']} {' '.join(element['params'])}")
            lines.append(f"VSENSE_{tag} {nodes[0]}_s {nodes[0]} 0")
            for index, node in enumerate(element["nodes"]):
                held = f"{nodes[0]}_s" if index == 0 else nodes[index]
                ac = " AC 1" if first else ""
                first = False
                lines.append(f"VH_{tag}_{index} {held} 0 DC {table[node][phase]:.6f}{ac}")
            lines.append(f"F_{tag} 0 OUT VSENSE_{tag} 1")
    input_source = next(line.split()[0] for line in lines if line.endswith(" AC 1"))
    lines += [
        "ROUT OUT 0 1 noisy=0",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"noise v(OUT) {input_source} lin 2 {IF_HZ:g} {RF_HZ:g} 1",
        "setplot noise1",
        "write islands.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def densities(vectors, found, phases=PHASES):
    """Each element's drain current noise density (A^2/Hz) per phase at its kind's frequency."""
    frequency = vectors.get("frequency")
    if frequency is None or len(frequency) != 2:
        raise BenchError("the islands' run holds no two frequencies")
    column = {IF_HZ: 0, RF_HZ: 1}
    result = {}
    for name, element in found.items():
        at = column[DENSITY_HZ[element["kind"]]]
        if abs(frequency[at] - DENSITY_HZ[element["kind"]]) > 1:
            raise BenchError(f"the islands' run is at {frequency[at]:g} Hz, not {DENSITY_HZ[element['kind']]:g} Hz")
        inner = {"rppd": "nr1"}.get(element["model"], f"n{element['model']}")
        row = []
        for phase in range(phases):
            key = f"onoise_n.xi_{name.lower()}_{phase}.{inner}"
            if key not in vectors:
                raise BenchError(f"the islands' run holds no {key}")
            row.append(float(vectors[key][at]) ** 2)
        result[name] = row
    return result


# PASS 3: THE NOISY TRANSIENT


def noise_scale(density, step=NT, frequency=0.0):
    """Current per volt of a unit-rms noise sample sequence of the given step, so that the
    product has the one-sided density given at the frequency: a sampled white sequence of rms a,
    joined linearly, has 2 a^2 step sinc^4(f step)."""
    if density < 0:
        raise BenchError(f"a noise density of {density:g} is negative")
    return math.sqrt(density / (2 * step)) / np.sinc(frequency * step) ** 2


def noise_lines(found, ports, pins, table_density, temperature_k, period=1 / LO_HZ, phases=PHASES):
    """The B sources that put each element's noise between its terminals, and the source
    resistors' noise, each a scale times its own unit sequence v(nz_NAME); and the names."""
    # The density's table over the LO period is a function of the time in the B source.
    lines = ["* NOISE SOURCES: unit white sequences times each element's density over the LO period"]
    names = []
    for name, element in found.items():
        tag = name.lower()
        first, second = (top_node(element["nodes"][index], ports, pins) for index in NOISE_BETWEEN[element["model"]])
        scales = [noise_scale(value, frequency=DENSITY_HZ[element["kind"]]) for value in table_density[name]]
        points = ", ".join(f"{period * index / phases:.12e}, {scale:.6e}" for index, scale in enumerate(scales + scales[:1]))
        lines.append(f"BNZ_{tag} {first} {second} I = v(nz_{tag}) * pwl(time - {period:.12e} * floor(time / {period:.12e}), {points})")
        names.append(tag)
    source = noise_scale(4 * BOLTZMANN * temperature_k / SOURCE_OHMS, frequency=RF_HZ)
    for side in ("P", "N"):
        lines.append(f"BNZ_src{side.lower()} RF{side} 0 I = v(nz_src{side.lower()}) * {source:.6e}")
        names.append(f"src{side.lower()}")
    return lines, names


def sequence_lines(names, file_name="noise.txt"):
    """One XSPICE filesource that drives each name's node nz_NAME from a column of the file."""
    zeros = " ".join("0" for _ in names)
    ones = " ".join("1" for _ in names)
    return [
        f"ANZ [{' '.join(f'%v(nz_{name})' for name in names)}] nzsource",
        f'.model nzsource filesource (file="{file_name}" amploffset=[{zeros}] amplscale=[{ones}] timeoffset=0 timescale=1 timerelative=false amplstep=false)',
    ]


def write_sequences(path, count, samples, seed, step=NT):
    """count unit-variance white sequences of samples points, one column each after the time."""
    if seed < 0:
        raise BenchError(f"seed {seed} is negative")
    values = np.random.default_rng(seed).standard_normal((samples, count))
    time = step * np.arange(samples)
    np.savetxt(path, np.column_stack([time, values]), fmt=["%.9e"] + ["%.5f"] * count)


def band_bins(time, values, step=NT, band=BAND):
    """One-sided density of one record in each bin of the band: the values on a uniform grid of
    the given step, their straight-line fit taken out (a drift left by the settling leaks into the
    lowest bins through the window), under a Hann window."""
    if len(time) < 16:
        raise BenchError(f"the record holds {len(time)} points")
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, values)
    uniform = uniform - np.polyval(np.polyfit(grid - grid[0], uniform, 1), grid - grid[0])
    window = np.hanning(len(uniform))
    spectrum = np.fft.rfft(uniform * window)
    frequency = np.fft.rfftfreq(len(uniform), step)
    density = 2 * np.abs(spectrum) ** 2 * step / np.sum(window**2)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return list(density[inside])


def density_in_band(records, step=NT, band=BAND, least_bins=8):
    """The mean density over the band's bins of every record, each record a (time, values) pair."""
    bins = [value for time, values in records for value in band_bins(time, values, step, band)]
    if len(bins) < least_bins:
        raise BenchError(f"the band {band[0]:g} to {band[1]:g} Hz holds {len(bins)} bins over {len(records)} records, fewer than {least_bins}")
    return float(np.mean(bins))


def noise_figure_db(output_density, gain, temperature_k=T0):
    """F = S_out / (2 G^2 4 k T0 R), the source's noise in both sidebands at the conversion gain."""
    if not (output_density > 0 and gain > 0):
        raise BenchError(f"no noise figure from a density of {output_density:g} and a gain of {gain:g}")
    source = 2 * gain**2 * 4 * BOLTZMANN * temperature_k * 2 * SOURCE_OHMS
    return 10 * math.log10(output_density / source)


# RUNNING


def measure(folder, header, netlist, bias=8, bleed=4, seed=1, records=RECORDS, record_steps=RECORD_STEPS, reset=None):
    """The noise figure at the given trim code; at the register's reset code (reset, by
    default the sizing's) DC sources hold the DAC pins (supply.held_trim)."""
    pins = dut_pins(SUPPLY)
    held = held_trim(bias, bleed) if (bias, bleed) == tuple(reset or defaults()) else None
    ports, found = elements(Path(netlist).read_text())
    if len(ports) != len(pins):
        raise BenchError(f"the mixer has {len(ports)} pins and the bench wires {len(pins)}")

    # PASS 1
    nodes = sorted({node for element in found.values() for node in element["nodes"]})
    vectors = sorted({f"v({top_node(node, ports, pins)})" for node in nodes if top_node(node, ports, pins) != "0"} | {"v(IFP)", "v(IFN)", "v(rfp)", "v(rfn)"})
    text = offset.deck(header, netlist, bias, bleed, trim=held, control=PASS1_CONTROL.replace("{vectors}", " ".join(vectors)),
                       title="noise, pass 1: a -40 dBm tone for the gain, and the noisy elements' voltages over the LO period")
    tone = "VRFP rfp 0 SIN(0 {a} 2.41G)\nVRFN rfn 0 SIN(0 -{a} 2.41G)\nRRFP rfp RFP 50\nRRFN rfn RFN 50".format(a=f"{EMF_V:g}")
    if text.count("RRFP RFP 0 50\nRRFN RFN 0 50") != 1:
        raise BenchError("the supply bench's RF source is not RRFP RFP 0 50 and RRFN RFN 0 50")
    run(folder, "pass1.sp", text.replace("RRFP RFP 0 50\nRRFN RFN 0 50", tone), 1800)
    wave = read_raw(folder / "pass1.raw")
    time = wave["time"]
    gain = conversion_gain(time, wave["v(ifp)"] - wave["v(ifn)"], wave["v(rfp)"] - wave["v(rfn)"])
    table = {}
    for node in nodes:
        top = top_node(node, ports, pins)
        table[node] = [0.0] * PHASES if top == "0" else phase_table(time, wave[f"v({top.lower()})"])

    # PASS 2
    run(folder, "islands.sp", island_deck(header, table, found), 600)
    density = densities(read_raw(folder / "islands.raw"), found)

    # PASS 3
    stop = SETTLE + record_steps * NT
    lines, names = noise_lines(found, ports, pins, density, T0)
    sources = "\n".join(lines + sequence_lines(names))

    def one(index):
        where = folder / f"record_{index}"
        where.mkdir(exist_ok=True)
        (where / ".spiceinit").write_text((folder / ".spiceinit").read_text())
        write_sequences(where / "noise.txt", len(names), round(stop / NT) + 2, seed + index)
        text = offset.deck(header, netlist, bias, bleed, trim=held, control=PASS3_CONTROL.replace("{stop:g}", f"{stop:g}"),
                           title="noise, pass 3: the mixer with each noisy element's noise source, no tone")
        run(where, "pass3.sp", text.replace("\n.control", "\n" + sources + "\n.control", 1), 7200)
        record = read_raw(where / "pass3.raw")
        return record["time"], record["vif"]

    with ThreadPoolExecutor(max_workers=min(records, os.cpu_count() or 1)) as pool:
        output = density_in_band(list(pool.map(one, range(records))))

    kinds = {}
    for name, element in found.items():
        kinds.setdefault(element["kind"], []).append(float(np.mean(density[name])))
    return {
        "nf_dsb_db": noise_figure_db(output, gain),
        "gain_emf_db": 20 * math.log10(gain),
        "out_density_nv": math.sqrt(output) * 1e9,
        "source_density_nv": math.sqrt(2 * gain**2 * 4 * BOLTZMANN * T0 * 2 * SOURCE_OHMS) * 1e9,
        **{f"density_{kind.lower()}_pa": math.sqrt(sum(values)) * 1e12 for kind, values in sorted(kinds.items())},
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        bias = number("SIGNOFF_TRIM_BIAS", 8)
        bleed = number("SIGNOFF_TRIM_BLEED", 4)
        # kusp sim's --param records=N and record_steps=N run a shorter bench, as a test may.
        records = number("SIGNOFF_RECORDS", RECORDS)
        record_steps = number("SIGNOFF_RECORD_STEPS", RECORD_STEPS)
        # The noise sequences have their own fixed seed; SIGNOFF_SEED draws the mismatch.
        found = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], bias, bleed, seed=NOISE_SEED, records=records, record_steps=record_steps)
    except (BenchError, TrimError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
