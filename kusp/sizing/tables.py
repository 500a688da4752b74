import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .g3 import coefficients

FIELDS = ["ids", "gm", "gds", "vdss", "cgg"]
STEP = 0.001
RUN_TIMEOUT = 600


class TableError(Exception):
    """A device table that did not simulate, or a table file that cannot be read."""


@dataclass(frozen=True)
class TableSpec:
    section: str = "mos_tt"
    temp: float = 27.0
    vds: float = 0.3  # V, drain to source
    vsb: float = 0.0  # V, source above the grounded bulk
    w: float = 24.0  # um
    l: float = 0.13
    ng: int = 8
    vgs_stop: float = 1.2

    @property
    def tag(self):
        return f"{self.section}_t{self.temp:g}_vds{self.vds:g}_vsb{self.vsb:g}_w{self.w:g}_l{self.l:g}".replace("-", "m")


@dataclass
class DeviceTable:
    """Model values of one sg13_lv_nmos along VGS, per um of width where that makes sense."""

    spec: TableSpec
    vgs: np.ndarray
    ids: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    vdss: np.ndarray
    cgg: np.ndarray

    def __post_init__(self):
        self.g1, self.g2, self.g3 = coefficients(self.vgs, self.ids)

    def per_um(self, name):
        return getattr(self, name) / self.spec.w

    def at(self, name, vgs):
        return float(np.interp(vgs, self.vgs, getattr(self, name)))

    def vgs_for_density(self, density):
        """VGS at which the drain current density (A/um) is reached; fails outside the sweep."""
        current = self.ids / self.spec.w
        if density <= current[0] or density >= current[-1]:
            raise TableError(f"{density * 1e6:.1f} uA/um lies outside the sweep of {self.spec.tag}")
        return float(np.interp(density, current, self.vgs))


def device_deck(spec, output):
    saved = " ".join(f"@n.xm1.nsg13_lv_nmos[{name}]" for name in FIELDS[1:])
    return f"""sizing table {spec.tag}
.lib cornerMOSlv.lib {spec.section}
.temp {spec.temp:g}
VD d 0 {spec.vds + spec.vsb:g}
VS s 0 {spec.vsb:g}
VG g 0 {spec.vsb:g}
XM1 d g s 0 sg13_lv_nmos w={spec.w:g}u l={spec.l:g}u ng={spec.ng}
.save i(VD) {saved}
.control
set num_threads=1
dc VG {spec.vsb:g} {spec.vsb + spec.vgs_stop:g} {STEP:g}
wrdata {output} -i(VD) {saved}
.endc
.end
"""


def resistor_deck(section, temp, w, l, output):
    return f"""sizing rppd {section}
.lib cornerRES.lib {section}
.temp {temp:g}
VA a 0 0.1
XR1 a 0 0 rppd w={w:g}u l={l:g}u b=0
.control
set num_threads=1
op
let ohms = 0.1 / (-i(VA))
print ohms > {output}
.endc
.end
"""


def environment():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def simulate(text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_init = Path(environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit_init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(), capture_output=True, text=True, timeout=RUN_TIMEOUT
    )
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise TableError(f"ngspice failed in {folder}: {errors[0] if errors else f'exit {result.returncode}'}")


def read_table(path, spec):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 100 or data.shape[1] != 2 * len(FIELDS):
        raise TableError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, not a sweep of {', '.join(FIELDS)}")
    vgs = data[:, 0] - spec.vsb
    if not np.allclose(np.diff(vgs), STEP, atol=1e-6):
        raise TableError(f"{path} is not a sweep in {STEP * 1000:g} mV steps")
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(FIELDS)}
    return DeviceTable(spec, vgs, **columns)


def device_tables(specs, folder, workers=None, progress=None):
    """Device tables for every spec, one ngspice run folder each, in parallel, in the order given."""
    folder = Path(folder)

    def one(spec):
        run = folder / spec.tag
        simulate(device_deck(spec, "table.txt"), run)
        table = read_table(run / "table.txt", spec)
        if progress:
            progress.done(f"table {spec.tag}")
        return table

    with ThreadPoolExecutor(max_workers=workers or min(4, os.cpu_count() or 1)) as pool:
        return list(pool.map(one, specs))


def rppd_ohms(section, temp, w, l, folder):
    run = Path(folder) / f"rppd_{section}_t{temp:g}".replace("-", "m")
    simulate(resistor_deck(section, temp, w, l, "ohms.txt"), run)
    text = (run / "ohms.txt").read_text() if (run / "ohms.txt").is_file() else ""
    try:
        return float(text.split("=")[-1])
    except ValueError:
        raise TableError(f"no resistance in {run / 'ohms.txt'}") from None
