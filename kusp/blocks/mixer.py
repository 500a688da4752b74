import math
import tomllib
from pathlib import Path

from .. import kit as kitmod
from ..component import Component
from ..kit import format_um, parse_um

PORTS = [
    "VDD", "VSS", "VDDL", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IREF",
    "TRIM_BIAS3", "TRIM_BIAS2", "TRIM_BIAS1", "TRIM_BIAS0", "TRIM_BLEED2", "TRIM_BLEED1", "TRIM_BLEED0",
]  # fmt: skip

# Keys that the generator reads from each section of the sizing file; the device sections
# stand at the top level and the others under [circuit].
SCHEMA = {
    "strong": ("w", "l", "nf", "current_ua"),
    "weak": ("w", "l", "nf", "unit_ua", "code"),
    "quad": ("w", "l", "nf"),
    "coupling": ("strong_ff", "weak_ff", "strong_kohm", "weak_kohm"),
    "lo": ("series_ff", "shunt_ff", "bias_kohm"),
    "bleed": ("base_ua", "step_ua", "code"),
    "load": ("ohms", "w"),
    "injection": ("w", "l", "nf"),
    "loop": ("sense_kohm", "tail_ratio", "cm_ratio"),
}
SIZED = ("strong", "weak", "quad")

# BIAS UNITS
REFERENCE_UA = 20  # sunk from IREF by the bench
PMOS_UNIT = ("2u", "1u", 5.0)  # w, l, uA at the reference's gate
NMOS_UNIT = ("2u", "1u", 5.0)
BLEED_UNIT = ("4u", "0.5u", 20.0)
REPLICA_RATIO = 8  # MS replicas and the VLO_CM stack carry an eighth of a side
WEAK_REPLICA_RATIO = 4  # the MW replica is one of MW's four fingers
RSH_OHMS = 260.0  # rppd sheet resistance, typical
CONTACT_OHM_UM = 35.0  # rppd head resistance times width, each end
CMIM_FF_PER_UM2 = 1.5
BIAS_RESISTOR_W = 0.5
DIVIDER_UNIT_OHMS = 10e3
GRID_UM = 0.005  # the kit's layout grid


SIZING = Path(__file__).resolve().parents[2] / "sizing" / "mixer.toml"
SIZED = ("strong", "weak", "quad")


class SizingFileError(ValueError):
    pass


def defaults(path=SIZING):
    """Every section of the mixer from a sizing file, as kusp size writes it."""
    path = Path(path)
    if not path.is_file():
        raise SizingFileError(f"no sizing file {path}")
    try:
        given = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingFileError(f"{path} is not TOML: {error}") from None
    values = {}
    for section, keys in SCHEMA.items():
        items = given.get(section) if section in SIZED else given.get("circuit", {}).get(section)
        name = section if section in SIZED else f"circuit.{section}"
        if not isinstance(items, dict):
            raise SizingFileError(f"{path} has no [{name}] section")
        missing = [key for key in keys if key not in items]
        if missing:
            raise SizingFileError(f"{path} has no {', '.join(missing)} in [{name}]")
        values[section] = {key: items[key] for key in keys}
        # A sized device may be redrawn by the circuit's own section, closed on the benches.
        redrawn = given.get("circuit", {}).get(section) if section in SIZED else None
        if redrawn is not None:
            unknown = sorted(set(redrawn) - set(keys)) if isinstance(redrawn, dict) else None
            if unknown is None or unknown:
                raise SizingFileError(f"{path} [circuit.{section}] holds {', '.join(unknown) if unknown else repr(redrawn)}, not keys of {', '.join(keys)}")
            values[section].update(redrawn)
    return values


def _merged(section, base, given, ignore_unknown=False):
    if not isinstance(given, dict):
        raise ValueError(f"{section} must be a dict of sizes and currents, not {given!r}")
    unknown = sorted(set(given) - set(base))
    if unknown and not ignore_unknown:
        raise ValueError(f"{section} has unknown keys {', '.join(unknown)} (known: {', '.join(base)})")
    merged = dict(base)
    merged.update({key: value for key, value in given.items() if key in base})
    return merged


def _count(section, key, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{section} {key} {value!r} is not a whole number from {low} to {high}")
    return value


def _positive(section, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"{section} {key} {value!r} is not a positive number")
    return float(value)


def _units(section, key, current, unit):
    count = current / unit
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise ValueError(f"{section} {key} {current:g} uA is not a whole number of {unit:g} uA units")
    return round(count)


def _device(kit, section, values):
    """w, l and nf of a section, checked against the kit, as SPICE strings."""
    from ..prims.device import check_finger, check_length

    nf = _count(section, "nf", values["nf"], 1, 128)
    length = check_length(kit, values["l"])
    finger = check_finger(kit, parse_um(values["w"], f"{section} w") / nf, f"{section} w {values['w']!r} over nf={nf}")
    return {"w": format_um(finger * nf), "l": format_um(length), "ng": str(nf)}


def rppd_length(ohms, width):
    """Body length of an rppd of this value and width, heads counted, typical sheet."""
    length = (ohms - 2 * CONTACT_OHM_UM / width) / RSH_OHMS * width
    if length <= 0:
        raise ValueError(f"{ohms:g} ohm is too low for an rppd {width:g} um wide")
    return on_grid(length)


def cmim_side(ff):
    return on_grid(math.sqrt(ff / CMIM_FF_PER_UM2))


def on_grid(value, grid=GRID_UM):
    """A drawn size on the kit's layout grid, which the PCells and the DRC deck hold sizes to."""
    return round(round(value / grid) * grid, 6)


class Builder:
    """The mixer's element list, one kit device a line."""

    def __init__(self, comp):
        self.comp = comp

    def mos(self, name, drain, gate, source, kind, w, l, ng=1, bulk=None):
        bulk = bulk or ("VSS" if kind == "nmos" else "VDD")
        self.comp.add_device(f"X{name}", [drain, gate, source, bulk], f"sg13_lv_{kind}", w=w, l=l, ng=str(ng))

    def unit(self, name, drain, gate, source, kind, unit, count, bulk=None):
        width, length, _ = unit
        self.mos(name, drain, gate, source, kind, format_um(parse_um(width) * count), length, count, bulk)

    def resistor(self, name, a, b, ohms, width=BIAS_RESISTOR_W):
        self.comp.add_device(f"X{name}", [a, b, "VSS"], "rppd", w=format_um(width), l=format_um(rppd_length(ohms, width)))

    def capacitor(self, name, top, bottom, ff):
        side = format_um(cmim_side(ff))
        self.comp.add_device(f"X{name}", [top, bottom], "cap_cmim", w=side, l=side)

    def chain(self, name, top, taps, count, ohms):
        """count equal resistors from top to VSS; taps names the node below a given number of them."""
        nodes = [top] + [taps.get(index, f"{name.lower()}{index}") for index in range(1, count)] + ["VSS"]
        for index in range(count):
            self.resistor(f"{name}{index}", nodes[index], nodes[index + 1], ohms)


def gilbert_ds(gm_strong=None, gm_weak=None, bleed=None, sizing=None, name="mixer", kit=None, **sections):
    """The down-conversion Gilbert mixer as a schematic of kit devices.

    gm_strong, gm_weak and bleed update the strong, weak and bleed sections of the design,
    and sections such as quad=..., coupling=..., lo=..., load=..., injection=... or loop=...
    update the others; each is a dict of sizes (strings such as "12u") and currents (uA).
    Every section defaults from the sizing file (sizing/mixer.toml unless sizing names
    another). write() gives NAME.spice; the layout is not drawn yet.
    """
    kit = kit or kitmod.get()
    values = defaults(SIZING if sizing is None else sizing)
    given = dict(sections, strong=gm_strong, weak=gm_weak, bleed=bleed)
    for section, items in given.items():
        if section not in values:
            raise ValueError(f"no section {section!r} in the mixer (one of {', '.join(values)})")
        if items is not None:
            values[section] = _merged(section, values[section], items)
    comp = Component(name, kit, drawn=False)
    for port in PORTS:
        comp.add_port(port, None, None)
    _circuit(Builder(comp), kit, values)
    comp.info.update(design=values)
    return comp


def _circuit(build, kit, values):
    strong = _device(kit, "strong", values["strong"])
    weak = _device(kit, "weak", values["weak"])
    quad = _device(kit, "quad", values["quad"])
    injection = _device(kit, "injection", values["injection"])
    v = values
    ms_units = _units("strong", "current_ua", _positive("strong", "current_ua", v["strong"]["current_ua"]) / REPLICA_RATIO, PMOS_UNIT[2])
    weak_unit = _positive("weak", "unit_ua", v["weak"]["unit_ua"]) / WEAK_REPLICA_RATIO / PMOS_UNIT[2]
    bleed_base = _units("bleed", "base_ua", _positive("bleed", "base_ua", v["bleed"]["base_ua"]), BLEED_UNIT[2])
    bleed_step = _units("bleed", "step_ua", _positive("bleed", "step_ua", v["bleed"]["step_ua"]), BLEED_UNIT[2])
    ms_nf, q_nf, inj_nf = int(strong["ng"]), int(quad["ng"]), int(injection["ng"])
    for section, nf in (("strong", ms_nf), ("quad", 2 * q_nf), ("injection", inj_nf)):
        if nf % REPLICA_RATIO:
            raise ValueError(f"{section} nf={nf} does not split into the 1/{REPLICA_RATIO} replica")
    if int(weak["ng"]) != WEAK_REPLICA_RATIO:
        raise ValueError(f"weak nf={weak['ng']} must be {WEAK_REPLICA_RATIO}, one finger of it being its replica")
    ms_w, q_w, inj_w = (parse_um(device["w"]) for device in (strong, quad, injection))
    weak_w = parse_um(weak["w"])
    rl = _positive("load", "ohms", v["load"]["ohms"])
    rl_w = parse_um(v["load"]["w"], "load w")
    if rl <= 2 * CONTACT_OHM_UM / rl_w:
        raise ValueError(f"load ohms {rl:g} is too low for an rppd {rl_w:g} um wide")
    tail_top, tail_bottom = v["loop"]["tail_ratio"]
    cm_top, cm_bottom = v["loop"]["cm_ratio"]
    for key, (top, bottom) in (("tail_ratio", (tail_top, tail_bottom)), ("cm_ratio", (cm_top, cm_bottom))):
        _count("loop", key, top, 1, 31)
        _count("loop", key, bottom, top + 1, 32)

    # REFERENCE
    # IREF flows out of the pin into the bench, so a pmos diode feeds it from VDD.
    build.unit("PREF", "IREF", "IREF", "VDD", "pmos", PMOS_UNIT, round(REFERENCE_UA / PMOS_UNIT[2]))
    build.unit("PNB", "VBN", "IREF", "VDD", "pmos", PMOS_UNIT, 4)
    build.unit("NNB", "VBN", "VBN", "VSS", "nmos", NMOS_UNIT, 4)
    build.unit("NBB", "VBB", "VBN", "VSS", "nmos", NMOS_UNIT, 4)
    build.unit("PBB", "VBB", "VBB", "VDD", "pmos", BLEED_UNIT, 1)

    # VOLTAGE REFERENCES, FRACTIONS OF VDD
    build.chain("RT", "VDD", {tail_bottom - tail_top: "VTREF"}, tail_bottom, DIVIDER_UNIT_OHMS)
    build.chain("RC", "VDD", {cm_bottom - cm_top: "VCMREF"}, cm_bottom, DIVIDER_UNIT_OHMS)

    # MS BIAS
    # The replica's drain sits under a cascode at VLO_CM that runs at the quad's density, so
    # it is held near the tail voltage rather than at its own VGS.
    ms_finger = ms_w / ms_nf
    q_finger = q_w / q_nf
    replica_ua = v["strong"]["current_ua"] / REPLICA_RATIO
    quad_ua = v["strong"]["current_ua"] + v["weak"]["unit_ua"] * v["weak"]["code"]
    quad_ua -= v["bleed"]["base_ua"] + v["bleed"]["step_ua"] * v["bleed"]["code"]
    if quad_ua <= 0:
        raise ValueError(f"bleed base_ua {v['bleed']['base_ua']} at code {v['bleed']['code']} leaves the quad no current")
    cascode_fingers = max(1, round(2 * q_nf * replica_ua / quad_ua))
    build.unit("PMSB", "VBS", "IREF", "VDD", "pmos", PMOS_UNIT, ms_units)
    build.mos("NMSC", "VBS", "VLOCM", "XS", "nmos", format_um(q_finger * cascode_fingers), quad["l"], cascode_fingers)
    build.mos("NMSR", "XS", "VBS", "VSS", "nmos", format_um(ms_finger), strong["l"], 1)

    # MW BIAS AND ITS DAC
    for bit in range(4):
        build.mos(f"PMW{bit}", f"DW{bit}", "IREF", "VDD", "pmos", format_um(parse_um(PMOS_UNIT[0]) * weak_unit * 2**bit), PMOS_UNIT[1], 2**bit)
        build.mos(f"NMWS{bit}", "VBW", f"TRIM_BIAS{bit}", f"DW{bit}", "nmos", "1u", "0.13u")
    build.mos("NMWR", "VBW", "VBW", "VSS", "nmos", format_um(weak_w / WEAK_REPLICA_RATIO), weak["l"], 1)

    # Code 0 pulls the MW bias node to VSS through a NOR of the four bits.
    stack = ["VDD", "Z3", "Z2", "Z1", "ZERO"]
    for index, bit in enumerate((3, 2, 1, 0)):
        build.mos(f"PZ{bit}", stack[index + 1], f"TRIM_BIAS{bit}", stack[index], "pmos", "1u", "0.13u")
    for bit in range(4):
        build.mos(f"NZ{bit}", "ZERO", f"TRIM_BIAS{bit}", "VSS", "nmos", "0.5u", "0.13u")
    build.mos("NMWZ", "VBW", "ZERO", "VSS", "nmos", "1u", "0.13u")

    # VLO_CM STACK, AN EIGHTH OF ONE SIDE
    # The stack repeats a side's tail node: MS and MW units on their bias lines, bleed legs on
    # the trim code, a quad unit on VLO_CM, and above it load and injection replicas, so that
    # its drain sits at the IF common mode.
    build.mos("NQRS", "TR", "VBS", "VSS", "nmos", format_um(ms_w / REPLICA_RATIO), strong["l"], ms_nf // REPLICA_RATIO)
    build.mos("NQRW", "TR", "VBW", "VSS", "nmos", format_um(weak_w / REPLICA_RATIO), weak["l"], 1)
    bleed_w = parse_um(BLEED_UNIT[0])
    build.mos("PQRB", "TR", "VBB", "VDD", "pmos", format_um(bleed_base * bleed_w / REPLICA_RATIO), BLEED_UNIT[1], 1)
    for bit in range(3):
        build.mos(f"PQRB{bit}", f"DQB{bit}", "VBB", "VDD", "pmos", format_um(bleed_step * 2**bit * bleed_w / REPLICA_RATIO), BLEED_UNIT[1], 1)
        build.mos(f"NQRBS{bit}", "TR", f"TRIM_BLEED{bit}", f"DQB{bit}", "nmos", "0.5u", "0.13u")
    build.mos("NQRQ", "DR", "VLOCM", "TR", "nmos", format_um(2 * q_w / REPLICA_RATIO), quad["l"], 2 * q_nf // REPLICA_RATIO)
    build.resistor("RQRL", "VDD", "DR", rl * REPLICA_RATIO, rl_w)
    build.mos("PQRI", "DR", "VGINJ", "VDD", "pmos", format_um(inj_w / REPLICA_RATIO), injection["l"], inj_nf // REPLICA_RATIO)

    # VLO_CM AMPLIFIER
    # pmos followers lift the tail replica and its reference by one VGS into the range of
    # an nmos pair; the second stage swings VLO_CM close to VDD.
    build.unit("PFC1", "TRS", "IREF", "VDD", "pmos", PMOS_UNIT, 2)
    build.mos("PF1", "VSS", "TR", "TRS", "pmos", "2u", "0.13u")
    build.unit("PFC2", "VRS", "IREF", "VDD", "pmos", PMOS_UNIT, 2)
    build.mos("PF2", "VSS", "VTREF", "VRS", "pmos", "2u", "0.13u")
    build.unit("NA1T", "A1T", "VBN", "VSS", "nmos", NMOS_UNIT, 2)
    build.mos("NA1P", "A1M", "TRS", "A1T", "nmos", "4u", "1u", 2)
    build.mos("NA1N", "A1O", "VRS", "A1T", "nmos", "4u", "1u", 2)
    build.mos("PA1D", "A1M", "A1M", "VDD", "pmos", "4u", "1u", 2)
    build.mos("PA1O", "A1O", "A1M", "VDD", "pmos", "4u", "1u", 2)
    build.mos("PA1S", "VLOCM", "A1O", "VDD", "pmos", "16u", "0.5u", 4)
    build.unit("NA1S", "VLOCM", "VBN", "VSS", "nmos", NMOS_UNIT, 4)
    build.capacitor("CA1M", "VLOCM", "A1O", 1000)
    build.capacitor("CLOCM", "VLOCM", "VSS", 500)

    # COMMON-MODE LOOP
    # A high-value pair senses the IF common mode; the amplifier drives the injection gates,
    # whose capacitance sets the loop's dominant pole.
    sense = _positive("loop", "sense_kohm", v["loop"]["sense_kohm"]) * 1e3
    build.resistor("RSP", "IFP", "CMS", sense)
    build.resistor("RSN", "IFN", "CMS", sense)
    build.unit("NA2T", "A2T", "VBN", "VSS", "nmos", NMOS_UNIT, 4)
    build.mos("NA2P", "A2M", "CMS", "A2T", "nmos", "8u", "1u", 4)
    build.mos("NA2N", "VGINJ", "VCMREF", "A2T", "nmos", "8u", "1u", 4)
    build.mos("PA2D", "A2M", "A2M", "VDD", "pmos", "8u", "1u", 4)
    build.mos("PA2O", "VGINJ", "A2M", "VDD", "pmos", "8u", "1u", 4)

    c = v["coupling"]
    lo = v["lo"]
    for side in ("P", "N"):
        tail = f"T{side}"

        # TRANSCONDUCTOR
        build.mos(f"MS{side}", tail, f"GS{side}", "VSS", "nmos", strong["w"], strong["l"], ms_nf)
        build.mos(f"MW{side}", tail, f"GW{side}", "VSS", "nmos", weak["w"], weak["l"], weak["ng"])
        build.capacitor(f"CS{side}", f"RF{side}", f"GS{side}", _positive("coupling", "strong_ff", c["strong_ff"]))
        build.capacitor(f"CW{side}", f"RF{side}", f"GW{side}", _positive("coupling", "weak_ff", c["weak_ff"]))
        build.resistor(f"RBS{side}", "VBS", f"GS{side}", _positive("coupling", "strong_kohm", c["strong_kohm"]) * 1e3)
        build.resistor(f"RBW{side}", "VBW", f"GW{side}", _positive("coupling", "weak_kohm", c["weak_kohm"]) * 1e3)

        # BLEED
        build.unit(f"PB{side}", tail, "VBB", "VDD", "pmos", BLEED_UNIT, bleed_base)
        for bit in range(3):
            build.unit(f"PB{side}{bit}", f"DB{side}{bit}", "VBB", "VDD", "pmos", BLEED_UNIT, bleed_step * 2**bit)
            build.mos(f"NBS{side}{bit}", tail, f"TRIM_BLEED{bit}", f"DB{side}{bit}", "nmos", format_um(2 * 2**bit), "0.13u", 2**bit)

        # LO DIVIDER AND BIAS
        build.capacitor(f"CLS{side}", f"LO{side}", f"GL{side}", _positive("lo", "series_ff", lo["series_ff"]))
        build.capacitor(f"CLH{side}", f"GL{side}", "VSS", _positive("lo", "shunt_ff", lo["shunt_ff"]))
        build.resistor(f"RLB{side}", "VLOCM", f"GL{side}", _positive("lo", "bias_kohm", lo["bias_kohm"]) * 1e3)

        # LOAD AND INJECTION
        build.resistor(f"RLD{side}", "VDDL", f"IF{side}", rl, rl_w)
        build.mos(f"PI{side}", f"IF{side}", "VGINJ", "VDDL", "pmos", injection["w"], injection["l"], inj_nf, bulk="VDDL")

    # QUAD
    # IFP collects the LOP device of TP and the LON device of TN.
    for name, drain, gate, source in (("QPP", "IFP", "GLP", "TP"), ("QPN", "IFN", "GLN", "TP"), ("QNP", "IFP", "GLN", "TN"), ("QNN", "IFN", "GLP", "TN")):
        build.mos(name, drain, gate, source, "nmos", quad["w"], quad["l"], q_nf)
