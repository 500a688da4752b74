import itertools
import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..progress import Progress
from .tables import TableError, TableSpec, device_tables, rppd_ohms

SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
CODES_ENDS = Path(__file__).resolve().parents[2] / "sizing" / "codes_ends.md"
# Study records included in the report in this order: hand-written records of named runs, and
# the IM3 split that python3 -m kusp.split writes.
STUDIES = tuple(Path(__file__).resolve().parents[2] / "sizing" / name for name in ("two_tone_studies.md", "im3_split.md", "attempts.md", "ds_study.md", "floor_study.md", "wiring_study.md", "resistance_study.md", "shorting_study.md"))
RES_SECTIONS = {None: "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAP_FACTOR = {None: 1.0, "wcs": 1.1, "bcs": 0.9}

# BENCH CONDITIONS
SOURCE_OHMS = 100.0
LO_DBM = 0.0
UPPER_DBM = -30.0  # upper two-tone level, per tone; the lower one is 10 dB under it
RF_HZ = 2.41e9
IREF = 20e-6

# DESIGN CHOICES
LOAD_WIDTH = 2.0  # um of rppd, wide for matching
DIVIDER_TARGET = 0.9  # coupling cap over coupling cap plus gate
MW_DEFAULT_CODE = 8
MW_CODES = 16
BLEED_DEFAULT_CODE = 4
BLEED_CODES = 8
BLEED_STEP = 0.05  # of the default bleed per code
REPLICA_RATIO = 16  # bias branches carry 1/16 of the branch they copy
TAIL_FF_PER_UM = 1.0  # drain junction and overlap per um at the tail node, estimated until extracted
PMOS_DENSITY = 40e-6  # A/um of the bleed device, for its drain capacitance
SWITCH_RESERVE = 0.05  # V of LO beyond what steers the whole quad current
BIAS_OHMS = 50e3  # gate bias resistors, a high-pass near 50 MHz with the coupling caps

# Bias laws of MS: a diode replica at constant current density, IREF through an rppd
# resistor (VGS scales with the resistor's corner), or half of each.
LAWS = {"density": 0.0, "blend": 0.5, "resistor": 1.0}

# CIRCUIT START
# The mixer's coupling, LO divider, bleed, load, injection and common-mode loop start at the
# study point B1 of the architecture's gain and linearity section, which this model does not
# describe; the generator reads them from the sizing file beside the model's device sizes.
CIRCUIT_START = {
    # The quad is drawn at twice the model's width: attempt 3 of the re-sizing (the attempts
    # in the sizing report), which raised the gain at ss_hot and the IIP3 at tt and ff_cold.
    "quad": {"w": "48u"},
    "coupling": {"strong_ff": 300, "weak_ff": 100, "strong_kohm": 10, "weak_kohm": 20},
    "lo": {"series_ff": 390, "shunt_ff": 300, "bias_kohm": 20},
    "bleed": {"base_ua": 300, "step_ua": 20, "code": BLEED_DEFAULT_CODE, "codes": BLEED_CODES},
    # The load is 1125 ohm where B1 had 999: attempt 5 raised it to 1100 on the figures of the
    # drawn mixer's extraction, whose wiring took 1.2 dB of gain and left the gain row 0.30 dB
    # short at ss_hot; attempt 6 of the resistance study to 1125, on the extraction with
    # resistance, where the wide IF trunks met the IIP3 row at ss_hot and left the gain 0.02 dB
    # short there.
    "load": {"ohms": 1125, "w": "2u"},
    "injection": {"w": "960u", "l": "1u", "nf": 96},
    "loop": {"sense_kohm": 50, "tail_ratio": [3, 8], "cm_ratio": [3, 4]},
}
SIDE_CORNERS = [("sf", "mos_sf", 27.0), ("fs", "mos_fs", 27.0)]  # judged for the g3 balance alone

GRID = {
    "law": list(LAWS),
    "w_strong": [12.0, 14.0, 16.0, 18.0, 20.0, 22.0, 24.0],
    "density": [d * 1e-6 for d in range(40, 95, 5)],
    "v_tail": [0.30, 0.325, 0.35, 0.375, 0.40, 0.425, 0.45],
    "i_quad": [i * 1e-6 for i in range(250, 725, 25)],
    "w_quad": [8.0, 12.0, 16.0, 20.0, 24.0],
}


@dataclass
class Limits:
    supply_ma: float = 4.0
    quad_share_pct: float = 20.0
    gain_tt_db: tuple = (8.0, 10.0)
    gain_min_db: float = 7.0  # 1 dB over the specification's 6 dB for what this model leaves out
    gain_max_db: float = 11.5  # under 12 dB at every corner, so that a halved load fails the gain row
    headroom_v: float = 0.1
    residual_tt: float = 0.25
    residual: float = 0.5  # g3 halved, 3 dB of IIP3 from the weak device at every corner
    modulation: float = 0.5


class SizingError(Exception):
    """No design point meets every constraint, or an input cannot be read."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = None
    cap: str = None


@dataclass
class Margin:
    constraint: str
    corner: str
    value: float
    limit: float
    unit: str
    sense: str  # "min" or "max"
    scale: float

    @property
    def margin(self):
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def met(self):
        return self.margin >= -1e-12


@dataclass
class Design:
    law: str
    w_strong: float
    density: float
    v_tail: float
    i_quad: float
    w_quad: float
    w_weak: float = 0.0
    weak_density: float = 0.0
    v_lo: float = 0.0
    load_ohms: float = 0.0
    margins: list = field(default_factory=list)

    @property
    def i_strong(self):
        """MS current per side at the typical corner."""
        return self.density * self.w_strong

    def worst(self):
        return min(self.margins, key=lambda item: item.margin / item.scale)


def corners_of(limits_file):
    """The corners of the locked limits file."""
    config = tomllib.loads(Path(limits_file).read_text())
    found = [Corner(c["name"], c["process"], c["vdd"], c["temp"], c.get("res"), c.get("cap")) for c in config["corner"]]
    if [corner.name for corner in found][:1] != ["tt"]:
        raise SizingError(f"{limits_file} does not start with the typical corner tt")
    return found


def peak_per_side(dbm):
    """Open-circuit peak voltage per side of one tone from the differential source."""
    return math.sqrt(2 * 10 ** (dbm / 10) * 1e-3 * SOURCE_OHMS)


# TABLES


@dataclass
class Data:
    corners: list
    strong: dict  # (corner, v_tail) -> DeviceTable at VDS = v_tail
    quad: dict  # (corner, v_tail) -> DeviceTable with the source at v_tail
    load: dict  # corner -> (ohms per square, contact ohms) at LOAD_WIDTH
    side: dict = field(default_factory=dict)  # (side corner, v_tail) -> DeviceTable at VDS = v_tail


def measure(corners, folder, workers=None, out=None):
    specs = []
    for corner in corners:
        section = SECTIONS[corner.process]
        for v_tail in GRID["v_tail"]:
            specs.append(TableSpec(section, corner.temp, vds=v_tail, w=24.0, ng=8))
            specs.append(TableSpec(section, corner.temp, vds=0.3, vsb=v_tail, w=16.0, ng=8))
    for _, section, temp in SIDE_CORNERS:
        for v_tail in GRID["v_tail"]:
            specs.append(TableSpec(section, temp, vds=v_tail, w=24.0, ng=8))
    progress = Progress("kusp size: sweep", len(specs) + 2 * len(corners), out) if out else None
    tables = device_tables(specs, Path(folder) / "tables", workers, progress)
    strong, quad, side = {}, {}, {}
    index = 0
    for corner in corners:
        for v_tail in GRID["v_tail"]:
            strong[(corner.name, v_tail)] = tables[index]
            quad[(corner.name, v_tail)] = tables[index + 1]
            index += 2
    for name, _, _ in SIDE_CORNERS:
        for v_tail in GRID["v_tail"]:
            side[(name, v_tail)] = tables[index]
            index += 1
    load = {}
    for corner in corners:
        ohms = {}
        for label, squares in (("short", 4), ("long", 8)):
            ohms[label] = rppd_ohms(RES_SECTIONS[corner.res], corner.temp, LOAD_WIDTH, squares * LOAD_WIDTH, Path(folder) / label)
            if progress:
                progress.done(f"rppd of {squares} squares at {corner.name}")
        per_square = (ohms["long"] - ohms["short"]) / 4
        load[corner.name] = (per_square, ohms["short"] - 4 * per_square)
    return Data(corners, strong, quad, load, side)


# EVALUATION


def tail_iip3_dbm(g1, g3, source_ohms=100.0):
    """The transconductor's own input intercept, in dBm available from the differential source.

    With i = g1 v + g3 v^3 per side at the RF pin, two tones of peak A each give IM3 equal to the
    fundamental at A^2 = 4/3 g1 / |g3|; the pin is taken as open circuit, as the bench's tone level.
    The quad, the output and the source's loading are not in it.
    """
    if g1 <= 0:
        raise SizingError(f"g1 {g1:g} S is not positive")
    if g3 == 0:
        return math.inf
    peak_squared = 4 / 3 * g1 / abs(g3)
    return 10 * math.log10(peak_squared / (2 * source_ohms) / 1e-3)


def evaluate(design, data, limits):
    """Margins of one design at every corner; fills the weak device and LO level from the typical corner."""
    tt = data.corners[0].name
    strong_tt = data.strong[(tt, design.v_tail)]
    vgs_tt = strong_tt.vgs_for_density(design.density)
    g3_strong_tt = strong_tt.at("g3", vgs_tt) / strong_tt.spec.w * design.w_strong

    # WEAK DEVICE AT ITS g3 PEAK
    window = (strong_tt.vgs > 0.3) & (strong_tt.vgs < vgs_tt)
    peak = int(np.argmax(np.where(window, strong_tt.g3, -np.inf)))
    g3_weak_per_um = strong_tt.g3[peak] / strong_tt.spec.w
    if g3_weak_per_um <= 0:
        raise SizingError("the weak device shows no positive g3 below the strong device's bias")
    design.w_weak = round(math.ceil(-g3_strong_tt / g3_weak_per_um / 0.04) * 0.04, 2)
    design.weak_density = strong_tt.ids[peak] / strong_tt.spec.w

    rf_peak = 2 * peak_per_side(UPPER_DBM)
    share_tt = LAWS[design.law]
    per_square_tt = data.load[tt][0]
    i_weak = design.weak_density * design.w_weak
    bleed_share = (design.i_strong + i_weak - design.i_quad) / design.i_strong
    margins = []
    steer = []
    state = {}
    for corner in data.corners:
        strong = data.strong[(corner.name, design.v_tail)]
        quad = data.quad[(corner.name, design.v_tail)]
        vgs_resistor = vgs_tt * data.load[corner.name][0] / per_square_tt
        vgs_strong = (1 - share_tt) * strong.vgs_for_density(design.density) + share_tt * vgs_resistor
        vgs_weak = strong.vgs_for_density(design.weak_density)
        scale_strong = design.w_strong / strong.spec.w
        scale_weak = design.w_weak / strong.spec.w
        gm = strong.at("gm", vgs_strong) * scale_strong
        gm_weak = strong.at("gm", vgs_weak) * scale_weak
        g3_strong = strong.at("g3", vgs_strong) * scale_strong
        g3_weak = strong.at("g3", vgs_weak) * scale_weak
        gds = strong.at("gds", vgs_strong) * scale_strong + strong.at("gds", vgs_weak) * scale_weak
        cgg = strong.at("cgg", vgs_strong) * scale_strong
        cgg_weak = strong.at("cgg", vgs_weak) * scale_weak
        i_strong = strong.at("ids", vgs_strong) * scale_strong
        bleed = bleed_share * i_strong
        i_quad = i_strong + i_weak - bleed

        # INPUT DIVIDER AND TAIL SHARE
        coupling = DIVIDER_TARGET / (1 - DIVIDER_TARGET) * strong_tt.at("cgg", vgs_tt) * scale_strong * CAP_FACTOR[corner.cap]
        coupling_weak = DIVIDER_TARGET / (1 - DIVIDER_TARGET) * strong_tt.at("cgg", strong_tt.vgs[peak]) * scale_weak
        coupling_weak *= CAP_FACTOR[corner.cap]
        divider, divider_weak = coupling / (coupling + cgg), coupling_weak / (coupling_weak + cgg_weak)
        gm_in = gm * divider + gm_weak * divider_weak
        g3_in = g3_strong * divider**3 + g3_weak * divider_weak**3
        quad_scale = design.w_quad / quad.spec.w
        quad_density = i_quad / design.w_quad
        vgs_full = quad.vgs_for_density(quad_density)
        vgs_half = quad.vgs_for_density(quad_density / 2)
        gm_quad = quad.at("gm", vgs_full) * quad_scale
        tail_f = 1e-15 * TAIL_FF_PER_UM * (design.w_strong + design.w_weak + bleed / PMOS_DENSITY) + quad.at("cgg", vgs_full) * quad_scale / 2
        tail = complex(gds, 2 * math.pi * RF_HZ * tail_f)
        share = abs(1 / (1 + tail / gm_quad))
        per_square, contact = data.load[corner.name]
        state[corner.name] = dict(gm_in=gm_in, share=share, per_square=per_square, contact=contact, iip3_dbm=tail_iip3_dbm(gm_in, g3_in))

        # CURRENTS
        i_rf = gm_in * share * rf_peak
        bias = (i_strong + i_weak + bleed + i_quad) / REPLICA_RATIO + IREF
        supply = 2 * (i_strong + i_weak) + bias
        margins.append(Margin("supply", corner.name, supply * 1e3, limits.supply_ma, "mA", "max", 0.2))
        margins.append(Margin("quad_share", corner.name, 100 * 2 * i_quad / supply, limits.quad_share_pct, "%", "min", 2.0))
        margins.append(Margin("modulation", corner.name, i_rf / i_quad, limits.modulation, "", "max", 0.05))
        if bleed <= 0:
            margins.append(Margin("bleed", corner.name, bleed * 1e6, 0.0, "uA", "min", 10.0))

        # HEADROOM OF THE STRONG DEVICE
        vdsat = strong.at("vdss", vgs_strong)
        margins.append(Margin("ms_headroom", corner.name, design.v_tail - vdsat, limits.headroom_v, "V", "min", 0.02))

        # DS BALANCE
        residual = abs(g3_strong + g3_weak) / abs(g3_strong)
        margins.append(
            Margin("ds_residual", corner.name, residual, limits.residual_tt if corner.name == tt else limits.residual, "", "max", 0.05)
        )

        # LO: ENOUGH TO STEER, LITTLE ENOUGH FOR THE QUAD
        vgs_peak = quad.vgs_for_density((i_quad + i_rf) / design.w_quad)
        steer.append(vgs_full - vgs_half + SWITCH_RESERVE)
        state[corner.name].update(i_strong=i_strong, i_weak=i_weak, bleed=bleed, i_quad=i_quad, supply=supply, vgs_strong=vgs_strong)
        state[corner.name].update(i_rf=i_rf, vgs_half=vgs_half, vgs_peak=vgs_peak, vdsat_quad=quad.at("vdss", vgs_peak), vdd=corner.vdd)

    # LOAD FOR THE TYPICAL GAIN
    tt_state = state[tt]
    target = 10 ** (sum(limits.gain_tt_db) / 2 / 20)
    load = math.pi / 2 * target / (tt_state["gm_in"] * tt_state["share"])
    squares = (load - tt_state["contact"]) / tt_state["per_square"]
    design.load_ohms = load

    headroom = []
    for corner in data.corners:
        values = state[corner.name]
        ohms = values["contact"] + squares * values["per_square"]
        gain = 2 / math.pi * values["gm_in"] * values["share"] * ohms
        gain_db = 20 * math.log10(gain)
        if corner.name == tt:
            margins.append(Margin("gain_low", corner.name, gain_db, limits.gain_tt_db[0], "dB", "min", 0.25))
            margins.append(Margin("gain_high", corner.name, gain_db, limits.gain_tt_db[1], "dB", "max", 0.25))
        else:
            margins.append(Margin("gain_min", corner.name, gain_db, limits.gain_min_db, "dB", "min", 0.25))
        margins.append(Margin("gain_max", corner.name, gain_db, limits.gain_max_db, "dB", "max", 0.25))
        trough = values["vdd"] - values["i_quad"] * ohms - gain * 2 * peak_per_side(UPPER_DBM)
        tail_peak = design.v_tail + values["vgs_half"] - values["vgs_peak"]
        headroom.append(trough - tail_peak - values["vdsat_quad"])
        values.update(ohms=ohms, gain_db=gain_db, trough=trough)

    # LO LEVEL HALFWAY BETWEEN STEERING AND QUAD HEADROOM
    least = max(steer)
    most = min(room_left - limits.headroom_v for room_left in headroom)
    design.v_lo = round(round((least + most) / 2 / 0.005) * 0.005, 3)
    for corner, steer_needed, room_left in zip(data.corners, steer, headroom):
        margins.append(Margin("lo_drive", corner.name, design.v_lo, steer_needed, "V", "min", 0.02))
        margins.append(Margin("quad_headroom", corner.name, room_left - design.v_lo, limits.headroom_v, "V", "min", 0.02))
    # g3 BALANCE AT THE SIDE CORNERS
    for name, _, _ in SIDE_CORNERS:
        table = data.side.get((name, design.v_tail))
        if table is None:
            raise SizingError(f"no table for the {name} corner at {design.v_tail} V")
        # these corners take the typical resistors
        vgs_strong = (1 - share_tt) * table.vgs_for_density(design.density) + share_tt * vgs_tt
        g3_strong = table.at("g3", vgs_strong) / table.spec.w * design.w_strong
        g3_weak = table.at("g3", table.vgs_for_density(design.weak_density)) / table.spec.w * design.w_weak
        margins.append(Margin("ds_residual", name, abs(g3_strong + g3_weak) / abs(g3_strong), limits.residual, "", "max", 0.05))

    design.margins = margins
    design.state = state
    return design


def solve(data, limits=None, out=None):
    """The grid point whose worst scaled margin is largest; fails, naming the binding constraint, when none meets all."""
    limits = limits or Limits()
    best = None
    total = math.prod(len(values) for values in GRID.values())
    progress = Progress("kusp size: grid", 10, out) if out else None
    for index, point in enumerate(itertools.product(*GRID.values())):
        if progress and index and index % (total // 10) == 0:
            progress.done(f"{index} of {total} points")
        design = Design(*point)
        try:
            evaluate(design, data, limits)
        except TableError:
            continue
        score = design.worst().margin / design.worst().scale
        if best is None or score > best[0]:
            best = (score, design)
    if best is None:
        raise SizingError("no grid point could be evaluated")
    score, design = best
    if score < 0:
        unmet = [item for item in design.margins if not item.met]
        names = ", ".join(sorted({f"{item.constraint} at {item.corner}" for item in unmet}))
        raise SizingError(f"no design meets every constraint; the best point misses {names}")
    return design


def refine(design, data, limits):
    """Re-evaluate a design after rounding its currents to 1 uA."""
    rounded = replace(design, i_quad=round(design.i_quad * 1e6) / 1e6, margins=[])
    rounded.density = round(design.density * design.w_strong * 1e6) / 1e6 / design.w_strong
    return evaluate(rounded, data, limits)


def check(design):
    """Fail, naming them, where any constraint of an evaluated design is not met."""
    unmet = [item for item in design.margins if not item.met]
    if unmet:
        raise SizingError(
            "unmet: "
            + ", ".join(f"{item.constraint} at {item.corner} ({item.value:.4g} {item.unit} against {item.limit:g})" for item in unmet)
        )
    return design


def worst_corner(margins, constraint):
    """The corner where a constraint has its least margin."""
    chosen = [item for item in margins if item.constraint == constraint]
    if not chosen:
        raise SizingError(f"no margin named {constraint}")
    return min(chosen, key=lambda item: item.margin)


# OUTPUT

CORNER_ORDER = ["tt", "ss_hot", "ff_cold", "sf", "fs"]


def result(design, data):
    """The sizing that the generators read, rounded to the layout grid and to 1 uA."""
    tt = data.corners[0].name
    values = design.state[tt]
    per_square, contact = data.load[tt]
    length = round(round((design.load_ohms - contact) / per_square * LOAD_WIDTH / 0.005) * 0.005, 3)
    current = {name: round(values[name] * 1e6) for name in ("i_strong", "i_weak", "bleed", "i_quad")}
    strong_tt = data.strong[(tt, design.v_tail)]
    vgs = strong_tt.vgs_for_density(design.density)
    coupling = DIVIDER_TARGET / (1 - DIVIDER_TARGET) * strong_tt.at("cgg", vgs) / strong_tt.spec.w
    weak_vgs = strong_tt.vgs_for_density(design.weak_density)
    coupling_weak = DIVIDER_TARGET / (1 - DIVIDER_TARGET) * strong_tt.at("cgg", weak_vgs) / strong_tt.spec.w
    return {
        "conditions": {"upper_dbm": UPPER_DBM, "lower_dbm": UPPER_DBM - 10, "lo_dbm": LO_DBM, "iref_ua": round(IREF * 1e6)},
        "strong": {"w": _um(design.w_strong), "l": "0.13u", "nf": 8, "current_ua": current["i_strong"], "bias_law": design.law},
        "weak": {
            "w": _um(design.w_weak),
            "l": "0.13u",
            "nf": 4,
            "current_ua": current["i_weak"],
            "code": MW_DEFAULT_CODE,
            "codes": MW_CODES,
            "unit_ua": round(current["i_weak"] / MW_DEFAULT_CODE),
        },
        "bleed": {
            "current_ua": current["bleed"],
            "code": BLEED_DEFAULT_CODE,
            "codes": BLEED_CODES,
            "step_ua": round(current["bleed"] * BLEED_STEP),
        },
        "quad": {"w": _um(design.w_quad), "l": "0.13u", "nf": 8, "current_ua": current["i_quad"], "lo_peak_v": design.v_lo},
        "tail": {
            "v_tail": design.v_tail,
            **{f"vlo_cm_{name}": round(design.v_tail + design.state[name]["vgs_half"], 3) for name in (c.name for c in data.corners)},
        },
        "load": {"ohms": round(design.load_ohms), "w": _um(LOAD_WIDTH), "l": _um(length)},
        "coupling": {
            "strong_ff": round(coupling * design.w_strong * 1e15),
            "weak_ff": round(coupling_weak * design.w_weak * 1e15),
            "bias_kohm": round(BIAS_OHMS / 1e3),
        },
        "bias": {"replica_ratio": REPLICA_RATIO},
        "circuit": {section: dict(items) for section, items in CIRCUIT_START.items()},
    }


def _um(value):
    return f"{round(value, 3):g}u"


def toml_text(sizing, command):
    lines = [f"# generated by '{command}', do not edit"]

    def table(name, values):
        nonlocal lines
        lines += ["", f"[{name}]"]
        for key, value in values.items():
            if not isinstance(value, dict):
                lines.append(f"{key} = {_toml_value(value)}")
        for key, value in values.items():
            if isinstance(value, dict):
                table(f"{name}.{key}", value)

    for section, values in sizing.items():
        table(section, values)
    return "\n".join(lines) + "\n"


def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def report(design, sizing, command):
    """The margin table per corner, as a short note."""
    names = [name for name in CORNER_ORDER if any(item.corner == name for item in design.margins)]
    constraints = list(dict.fromkeys(item.constraint for item in design.margins))
    lines = [
        "# Mixer sizing",
        "",
        f"This note is generated by `{command}` with the sizing file sizing/mixer.toml, so it is never edited.",
        "",
        "The sizing solver runs DC sweeps of sg13_lv_nmos at the corners of the specification, takes g1 and g3",
        "from a quartic fitted at every point, and searches a grid of MS width, bias law and density, tail",
        "voltage, quad current and quad width for the point whose smallest scaled margin is largest. MW is",
        "sized at its g3 peak to cancel the g3 of MS at the typical corner, the load is set for the middle of",
        "the gain window at tt, and the LO level at the quad gates lies halfway between what steers the quad",
        "and what its headroom allows. The sf and fs corners are judged for the g3 balance alone.",
        "",
        "## Design",
        "",
        "| Part | Value |",
        "|---|---|",
        f"| MS, per side | {sizing['strong']['w']} by {sizing['strong']['l']}, nf {sizing['strong']['nf']}, {sizing['strong']['current_ua']} uA at tt, {sizing['strong']['bias_law']} bias law |",
        f"| MW, per side | {sizing['weak']['w']} by {sizing['weak']['l']}, nf {sizing['weak']['nf']}, {sizing['weak']['current_ua']} uA at code {sizing['weak']['code']} of {sizing['weak']['codes']} |",
        f"| Bleed, per side | {sizing['bleed']['current_ua']} uA at code {sizing['bleed']['code']} of {sizing['bleed']['codes']}, {sizing['bleed']['step_ua']} uA a step |",
        f"| Quad, each switch | {sizing['quad']['w']} by {sizing['quad']['l']}, nf {sizing['quad']['nf']}, {sizing['quad']['current_ua']} uA per side |",
        f"| LO at the quad gates | {sizing['quad']['lo_peak_v']} V peak per side |",
        f"| Tail voltage | {sizing['tail']['v_tail']} V |",
        f"| Load | {sizing['load']['ohms']} ohm at tt, rppd {sizing['load']['w']} by {sizing['load']['l']} |",
        f"| Coupling | {sizing['coupling']['strong_ff']} fF to MS, {sizing['coupling']['weak_ff']} fF to MW |",
        f"| Two-tone levels | {sizing['conditions']['upper_dbm']:g} and {sizing['conditions']['lower_dbm']:g} dBm per tone |",
        "",
        "## Margins",
        "",
        "A positive margin meets the constraint. Headroom is VDS minus VDSAT against 0.1 V, the residual is",
        "the g3 sum of MS and MW over the g3 of MS, and modulation is the peak RF current at the upper level",
        "over the quad current.",
        "",
        "| Constraint | Limit | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for constraint in constraints:
        row = {item.corner: item for item in design.margins if item.constraint == constraint}
        first = next(iter(row.values()))
        sense = "at least" if first.sense == "min" else "at most"
        limits = sorted({f"{item.limit:.3g}" for item in row.values()})
        cells = [f"{row[name].value:.3f} ({row[name].margin:+.3f})" if name in row else "" for name in names]
        lines.append(f"| {constraint} | {sense} {' or '.join(limits)} {first.unit} | " + " | ".join(cells) + " |")
    worst = design.worst()
    lines += ["", f"The least scaled margin is {worst.constraint} at {worst.corner}, {worst.margin:+.4f} {worst.unit}.", ""]
    state_names = [name for name in names if name in design.state]
    lines += [
        "## The model's figures",
        "",
        "The model's conversion gain, (2/pi) gm RL with its own divider and tail share, and the",
        "transconductor's own intercept from g1 and the residual g3 of MS and MW, each device's term",
        "taken through its divider (g3 through the divider cubed). The quad and the output are not",
        "in the intercept. The benches' figures stand beside these in the attempts below.",
        "",
        "| Figure | " + " | ".join(state_names) + " |",
        "|---|" + "---|" * len(state_names),
        "| gain dB | " + " | ".join(f"{design.state[name]['gain_db']:.2f}" for name in state_names) + " |",
        "| transconductor IIP3 dBm | " + " | ".join(f"{design.state[name]['iip3_dbm']:+.2f}" for name in state_names) + " |",
        "",
    ]
    lines += circuit_section(sizing)
    return "\n".join(lines)


def circuit_section(sizing, codes=CODES_ENDS, studies=STUDIES):
    """The mixer's schematic as gilbert_ds draws it, and the codes' ends table where it was made."""
    lines = [
        "## The mixer's circuit",
        "",
        "The mixer's schematic (kusp.blocks.gilbert_ds) takes MS, MW and the quad's length and fingers from",
        "this sizing, and its coupling, LO divider, bleed, load, injection and common-mode loop from the",
        "[circuit] sections of the sizing file, which start at the study point B1. A [circuit] section named",
        "after a sized device redraws it: the quad is drawn at the width that the attempts below closed on",
        "the benches. This model does not describe the injection or the loop, so the bleed, load, coupling,",
        "quad width and LO level of the design table are the model's own and not the circuit's. The",
        "circuit's figures come from its benches.",
        "",
        "The first run of the codes' ends, with the tail reference at a third of VDD, left MS 0.074 to",
        "0.078 V above VDSAT at ff 85 C 1.14 V at every code, and 0.098 V at ss_hot with bleed code 0 and",
        "MW code 15. The DAC spans were kept and the circuit was mended instead: the tail reference was",
        "raised to 3/8 of VDD, which the quad's room allowed. The table below is a run after that change,",
        "with the quad at its landed width and the rooms read over time (the quad's VDSAT is largest at",
        "the LO peak, so its rooms are lower than those read at a single point before).",
        "",
        "| Section | Value |",
        "|---|---|",
    ]
    for section, items in sizing["circuit"].items():
        lines.append(f"| {section} | " + ", ".join(f"{key} {value}" for key, value in items.items()) + " |")
    lines.append("")
    if Path(codes).is_file():
        lines += Path(codes).read_text().rstrip("\n").splitlines() + [""]
    else:
        lines += ["The codes' ends table is not made yet (`make codes`).", ""]
    for study in studies:
        if Path(study).is_file():
            lines += Path(study).read_text().rstrip("\n").splitlines() + [""]
    return lines


def bench_params(sizing, command):
    """The sizing as ngspice parameters for the benches; one unit replica is one finger of its device."""
    strong, weak = sizing["strong"], sizing["weak"]
    upper = peak_per_side(sizing["conditions"]["upper_dbm"])
    lower = peak_per_side(sizing["conditions"]["lower_dbm"])
    w_strong = float(strong["w"].rstrip("u"))
    w_weak = float(weak["w"].rstrip("u"))
    lines = [
        f"* generated by '{command}', do not edit",
        f".param v_tail={sizing['tail']['v_tail']:g}",
        f".param c_strong={sizing['coupling']['strong_ff']}f c_weak={sizing['coupling']['weak_ff']}f r_bias={sizing['coupling']['bias_kohm']}k",
        f".param w_unit_strong={_um(w_strong / strong['nf'])} i_unit_strong={strong['current_ua'] / strong['nf']:.6g}u",
        f".param w_unit_weak={_um(w_weak / weak['nf'])} i_unit_weak={weak['current_ua'] / weak['nf']:.6g}u",
        f".param amp_upper={upper:.6g} amp_lower={lower:.6g}",
        ".csparam amp_lower_v={amp_lower}",
    ]
    return "\n".join(lines) + "\n"


def size(folder, limits_file, workers=None, command="kusp size mixer", out=None):
    """Measure, solve and write folder/mixer.toml and folder/sizing.md; out, where given, gets a line per finished step."""
    folder = Path(folder)
    data = measure(corners_of(limits_file), folder / "runs", workers, out)
    design = check(refine(solve(data, out=out), data, Limits()))
    sizing = result(design, data)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mixer.toml").write_text(toml_text(sizing, command))
    (folder / "sizing.md").write_text(report(design, sizing, command))
    (folder / "sizing_params.spice").write_text(bench_params(sizing, command))
    return design, sizing
