import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..kit import DEVICE_MODELS, KIT_NAME, format_um

SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
STEP = 0.001
STEP_TOLERANCE = 1e-6
OUTPUT = "sweep.txt"
DECK = "sweep.sp"
OPERATING_POINT_VALUES = ("gm", "ids", "gds", "vdss", "vth", "cgg")

# A hang should surface as an error, not decide a result; no sweep comes near this.
RUN_TIMEOUT = 600

# Below about 0.3 V the current sits near the leakage floor and the fitted g3 changes sign in the noise.
PEAK_SEARCH_FROM = 0.3

ERROR_LINE = re.compile(r"\berror\b|\baborted\b", re.IGNORECASE)
NAME_UNSAFE = re.compile(r"[^A-Za-z0-9_.+-]")


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class SweepSpec:
    kind: str = "nmos"
    section: str = "mos_tt"
    temp: float = 27.0
    vds: float = 0.4
    vsb: float = 0.0
    w: float = 24.0
    l: float = 0.13
    ng: int = 8
    vgs_stop: float = 1.2

    def __post_init__(self):
        if self.kind not in DEVICE_MODELS:
            raise ValueError(f"kind {self.kind!r} is not one of {', '.join(DEVICE_MODELS)}")
        if NAME_UNSAFE.search(self.section):
            raise ValueError(f"section {self.section!r} is not a plain library section name")
        if self.w <= 0 or self.l <= 0 or self.ng < 1:
            raise ValueError(f"device w={self.w} l={self.l} ng={self.ng} is not a device")
        steps = self.vgs_stop / STEP
        if self.vgs_stop <= 0 or abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"vgs_stop {self.vgs_stop} V is not a positive whole number of {STEP * 1000:g} mV steps")

    @property
    def points(self):
        return round(self.vgs_stop / STEP) + 1

    @property
    def name(self):
        name = (
            f"{self.kind}_{self.section}_t{self.temp:g}_vds{self.vds:g}_vsb{self.vsb:g}"
            f"_w{self.w:g}_l{self.l:g}_ng{self.ng}_to{self.vgs_stop:g}"
        )
        return NAME_UNSAFE.sub("_", name)


@dataclass(eq=False)
class Sweep:
    spec: SweepSpec
    vgs: numpy.ndarray
    ids: numpy.ndarray


# DECKS

def volts(value):
    return f"{value:.9g}"


def circuit(spec, vgs):
    # The gate and drain sources hang from the source node, so vgs and vds hold while vsb lifts the source.
    sign = 1 if spec.kind == "nmos" else -1
    model = DEVICE_MODELS[spec.kind]
    return [
        f".lib cornerMOSlv.lib {spec.section}",
        f".temp {spec.temp:g}",
        f"VS s 0 {volts(sign * spec.vsb)}",
        f"VD d s {volts(sign * spec.vds)}",
        f"VG g s {volts(sign * vgs)}",
        f"XM1 d g s 0 {model} w={format_um(spec.w)} l={format_um(spec.l)} ng={spec.ng}",
    ]


def deck(spec, output):
    sign = 1 if spec.kind == "nmos" else -1
    current = "-i(VD)" if spec.kind == "nmos" else "i(VD)"
    lines = [f"* kusp g3 sweep {spec.name}"]
    lines += circuit(spec, 0.0)
    lines += [
        ".control",
        "set num_threads=1",
        f"dc VG 0 {volts(sign * spec.vgs_stop)} {volts(sign * STEP)}",
        f"wrdata {output} {current}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point_deck(spec, vgs):
    instance = f"@n.xm1.n{DEVICE_MODELS[spec.kind]}"
    lines = [f"* kusp operating point {spec.name} vgs {vgs:g}"]
    lines += circuit(spec, vgs)
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "print " + " ".join(f"{instance}[{value}]" for value in OPERATING_POINT_VALUES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# NGSPICE RUNS

def kit_environment():
    environment = dict(os.environ)
    environment["PDK"] = KIT_NAME
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def simulate(text, folder):
    """Run one deck in its own folder; return ngspice's output, or raise naming the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = kit_environment()
    spiceinit = Path(environment["PDK_ROOT"]) / KIT_NAME / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"run {folder}: the kit's {spiceinit} does not exist (set PDK_ROOT)")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / OUTPUT).unlink(missing_ok=True)
    (folder / DECK).write_text(text)

    try:
        result = subprocess.run(
            ["ngspice", "-b", DECK],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=RUN_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise SweepError(f"run {folder}: ngspice did not finish within {RUN_TIMEOUT} s") from None
    except OSError as error:
        raise SweepError(f"run {folder}: ngspice did not start: {error}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    if result.returncode != 0:
        raise SweepError(f"run {folder}: ngspice exited with {result.returncode}: {first_error(log)}")
    error = first_error(log, default=None)
    if error:
        raise SweepError(f"run {folder}: ngspice reported: {error}")
    return result.stdout


def first_error(log, default="no error line"):
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return default


def sweep_one(spec, folder):
    simulate(deck(spec, OUTPUT), folder)
    path = Path(folder) / OUTPUT
    if not path.is_file():
        raise SweepError(f"run {folder}: ngspice wrote no {OUTPUT}")
    try:
        return read(path, spec)
    except SweepError as error:
        raise SweepError(f"run {folder}: {error}") from None


def run(specs, folder, workers=None):
    """Sweep every spec in its own run folder under folder, in parallel; results in the order given."""
    specs = list(specs)
    workers = workers or min(4, os.cpu_count() or 1)
    if workers < 1:
        raise ValueError(f"workers {workers} is not a count of workers")
    folder = Path(folder)
    unique = list(dict.fromkeys(specs))

    # Each worker thread only waits on its own ngspice process, so the processes are the pool.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {spec: pool.submit(sweep_one, spec, folder / spec.name) for spec in unique}
    results = {spec: future.result() for spec, future in futures.items()}
    return [results[spec] for spec in specs]


def operating_point(spec, vgs, folder):
    """The model's own small-signal values at one bias, from one ngspice op."""
    run_folder = Path(folder) / NAME_UNSAFE.sub("_", f"op_{spec.name}_vgs{vgs:g}")
    output = simulate(operating_point_deck(spec, vgs), run_folder)

    pattern = re.compile(rf"^\s*@n\.xm1\.n{DEVICE_MODELS[spec.kind]}\[(\w+)\]\s*=\s*(\S+)", re.MULTILINE)
    values = {}
    for name, text in pattern.findall(output):
        try:
            values[name] = float(text)
        except ValueError:
            raise SweepError(f"run {run_folder}: {name} = {text!r} is not a number") from None
    missing = [name for name in OPERATING_POINT_VALUES if name not in values]
    if missing:
        raise SweepError(f"run {run_folder}: ngspice printed no {', '.join(missing)}")
    return {name: values[name] for name in OPERATING_POINT_VALUES}


# SWEEP FILES

def read(path, spec):
    """A wrdata file of one sweep, checked against the grid its spec asks for."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no sweep file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot be read: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: not numbers: {line.strip()[:60]!r}") from None
        if len(values) != 2 or not all(numpy.isfinite(values)):
            raise SweepError(f"{path}:{number}: expected two finite columns, got {line.strip()[:60]!r}")
        rows.append(values)
    if not rows:
        raise SweepError(f"{path}: empty")

    data = numpy.array(rows)
    sign = 1 if spec.kind == "nmos" else -1
    vgs = sign * data[:, 0]
    ids = data[:, 1]

    # Grid checks
    steps = numpy.diff(vgs)
    if numpy.any(steps <= 0):
        at = int(numpy.argmax(steps <= 0))
        raise SweepError(f"{path}: VGS is not increasing at {vgs[at]:.6g} V")
    if numpy.any(numpy.abs(steps - STEP) > STEP_TOLERANCE):
        at = int(numpy.argmax(numpy.abs(steps - STEP) > STEP_TOLERANCE))
        raise SweepError(f"{path}: VGS step {steps[at] * 1000:.6g} mV at {vgs[at]:.6g} V, expected {STEP * 1000:g} mV")
    if abs(vgs[0]) > STEP_TOLERANCE or len(vgs) != spec.points:
        raise SweepError(
            f"{path}: VGS runs {vgs[0]:.6g} to {vgs[-1]:.6g} V in {len(vgs)} points, "
            f"expected 0 to {spec.vgs_stop:g} V in {spec.points}"
        )
    if ids[-1] <= 0:
        raise SweepError(f"{path}: drain current {ids[-1]:.6g} A at the top of the sweep is not positive")
    return Sweep(spec=spec, vgs=vgs, ids=ids)


# TAYLOR COEFFICIENTS

def coefficients(vgs, ids, window=0.025):
    """g1, g2, g3 at every point from a centred quartic least-squares fit over +-window."""
    vgs = numpy.asarray(vgs, dtype=float)
    ids = numpy.asarray(ids, dtype=float)
    if vgs.ndim != 1 or vgs.shape != ids.shape:
        raise ValueError(f"vgs {vgs.shape} and ids {ids.shape} are not matching 1-D arrays")
    if len(vgs) > 1 and numpy.any(numpy.diff(vgs) <= 0):
        raise ValueError("vgs is not increasing")
    if window <= 0:
        raise ValueError(f"window {window} V is not positive")

    g1, g2, g3 = (numpy.full(len(vgs), numpy.nan) for _ in range(3))
    if len(vgs) == 0:
        return g1, g2, g3
    slack = 1e-9 * max(1.0, window)
    low = numpy.searchsorted(vgs, vgs - window - slack, side="left")
    high = numpy.searchsorted(vgs, vgs + window + slack, side="right")
    inside = (vgs - window >= vgs[0] - slack) & (vgs + window <= vgs[-1] + slack)

    # Offsets are scaled by the window so the quartic design stays well conditioned.
    solvers = {}
    for i in numpy.flatnonzero(inside):
        offsets = (vgs[low[i]:high[i]] - vgs[i]) / window
        if len(offsets) < 5:
            raise ValueError(f"only {len(offsets)} points within +-{window} V of {vgs[i]:.6g} V, a quartic needs 5")
        key = tuple(numpy.round(offsets * 1e6).astype(int))
        if key not in solvers:
            solvers[key] = numpy.linalg.pinv(numpy.vander(offsets, 5, increasing=True))
        fitted = solvers[key] @ ids[low[i]:high[i]]
        g1[i] = fitted[1] / window
        g2[i] = fitted[2] / window**2
        g3[i] = fitted[3] / window**3
    return g1, g2, g3


# G3 FEATURES

def g3_zero(sweep, g3):
    """VGS and current density in uA/um where g3 first falls through zero above its positive peak."""
    vgs, g3 = checked(sweep, g3)
    peak = peak_index(vgs, g3)

    falling = numpy.flatnonzero((g3[peak:-1] > 0) & (g3[peak + 1:] <= 0))
    if len(falling) == 0:
        raise ValueError(f"g3 of {sweep.spec.name} does not cross zero above its peak at {vgs[peak]:.3f} V")
    i = peak + falling[0]
    zero = vgs[i] + g3[i] / (g3[i] - g3[i + 1]) * (vgs[i + 1] - vgs[i])
    density = numpy.interp(zero, sweep.vgs, sweep.ids) * 1e6 / sweep.spec.w
    return float(zero), float(density)


def g3_peak(sweep, g3):
    """VGS and value of the positive g3 peak below the zero."""
    zero, _ = g3_zero(sweep, g3)
    vgs, g3 = checked(sweep, g3)
    below = numpy.flatnonzero((vgs >= PEAK_SEARCH_FROM) & (vgs <= zero) & numpy.isfinite(g3))
    i = below[numpy.argmax(g3[below])]
    return float(vgs[i]), float(g3[i])


def checked(sweep, g3):
    g3 = numpy.asarray(g3, dtype=float)
    if g3.shape != sweep.vgs.shape:
        raise ValueError(f"g3 {g3.shape} does not match the sweep's vgs {sweep.vgs.shape}")
    return sweep.vgs, g3


def peak_index(vgs, g3):
    # The highest g3 above the noise, not the first local maximum, which may be a wiggle of the fit.
    candidates = numpy.flatnonzero((vgs >= PEAK_SEARCH_FROM) & numpy.isfinite(g3))
    if len(candidates) == 0 or numpy.max(g3[candidates]) <= 0:
        raise ValueError(f"g3 has no positive value above {PEAK_SEARCH_FROM} V")
    return int(candidates[numpy.argmax(g3[candidates])])
