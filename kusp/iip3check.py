"""The IIP3 crosscheck of the transconductor (design review, finding 7 of the first review).

The gm_ds cell alone, its drains held at the tail voltage as in its gm_twotone bench: the bench's
two-tone IIP3 against the IIP3 of a polynomial fitted to the cell's DC transfer, at the default
MW bias and with MW off (code 0), at tt. The DC transfer drives MS's and MW's gates from the
bench's bias points, each by its own coupling divider measured by AC at 2.41 GHz from the
source's open-circuit voltage, so the fit is referred to the same input as the bench's level.
"""
import argparse
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from .sim import corner_of, header, simulate

WINDOW_DB = 2.0
SWEEP_V = 0.1  # the fit spans +-0.1 V of open-circuit differential input
SOURCE_OHMS = 100.0

DECK = """iip3 crosscheck: gm_ds alone, dividers by AC and the DC transfer
.include header.spice
.include {params}
.include {netlist}
Xdut TP TN GSP GSN GWP GWN 0 gm_ds
VTP TP 0 {{v_tail}}
VTN TN 0 {{v_tail}}

* DIVIDERS: THE BENCH'S INPUT NETWORK, OPEN-CIRCUIT SOURCE sp - sn
VSP sp 0 DC 0 AC 0.5
VSN sn 0 DC 0 AC -0.5
RSP sp rfp 50
RSN sn rfn 50
CSP rfp GSP {{c_strong}}
CSN rfn GSN {{c_strong}}
CWP rfp GWP {{c_weak}}
CWN rfn GWN {{c_weak}}
RBSP GSP vbs {{r_bias}}
RBSN GSN vbs {{r_bias}}
RBWP GWP vbw {{r_bias}}
RBWN GWN vbw {{r_bias}}
VBS vbs 0 {strong_v}
VBW vbw 0 {weak_v}
.control
set num_threads=1
ac lin 1 2.41G 2.41G
let d_s = abs(v(GSP) - v(GSN))
let d_w = abs(v(GWP) - v(GWN))
echo "divider_strong = $&d_s"
echo "divider_weak = $&d_w"
.endc
.end
"""

SWEEP = """iip3 crosscheck: gm_ds alone, DC transfer against the open-circuit differential input
.include header.spice
.include {params}
.include {netlist}
Xdut TP TN GSP GSN GWP GWN 0 gm_ds
VTP TP 0 {{v_tail}}
VTN TN 0 {{v_tail}}
VX x 0 0
BGSP GSP 0 V={strong_v}+{d_s}*v(x)/2
BGSN GSN 0 V={strong_v}-{d_s}*v(x)/2
BGWP GWP 0 V={weak_v}+{d_w}*v(x)/2
BGWN GWN 0 V={weak_v}-{d_w}*v(x)/2
.control
set num_threads=1
dc VX -{sweep} {sweep} {step}
let idiff = i(VTP) - i(VTN)
wrdata transfer.txt idiff
.endc
.end
"""


class CheckError(Exception):
    pass


def fitted_iip3_dbm(x, current):
    """IIP3 in dBm available from the differential source, from a quintic fitted to the transfer.

    With i = a1 x + a3 x^3 (x the open-circuit differential input), two tones of differential
    peak A give IM3 equal to the fundamental at A^2 = 4/3 a1 / |a3|; a side carries A/2, and a
    tone of A/2 open-circuit a side is (A/2)^2 / (2 * 100 ohm) available (the bench's level).
    """
    x, current = np.asarray(x, dtype=float), np.asarray(current, dtype=float)
    if x.ndim != 1 or x.shape != current.shape or len(x) < 11 or not np.all(np.isfinite(current)):
        raise CheckError(f"the transfer holds {len(x)} points, not a finite sweep of at least 11")
    a = np.polynomial.polynomial.polyfit(x, current, 5)
    return iip3_from(a[1], a[3])


def iip3_from(a1, a3, source_ohms=SOURCE_OHMS):
    if not (math.isfinite(a1) and math.isfinite(a3)) or a1 == 0:
        raise CheckError(f"a1 {a1} and a3 {a3} give no intercept")
    if a3 == 0:
        return math.inf
    side = math.sqrt(4 / 3 * abs(a1 / a3)) / 2
    return 10 * math.log10(side**2 / (2 * source_ohms) / 1e-3)


def worse(upper, lower):
    """The lower of the two levels' intercepts, which the row judges."""
    return min(upper, lower)


def compare(fit_dbm, bench_dbm, window=WINDOW_DB):
    """The bench's IIP3 less the fit's; outside the window it fails."""
    if not all(math.isfinite(value) for value in (fit_dbm, bench_dbm)):
        raise CheckError(f"IIP3 figures {fit_dbm} and {bench_dbm} are not both numbers")
    difference = bench_dbm - fit_dbm
    if abs(difference) > window:
        raise CheckError(f"the bench's {bench_dbm:.2f} dBm lies {difference:+.2f} dB from the fit's {fit_dbm:.2f} dBm, outside {window:g} dB")
    return difference


def values(text, names):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise CheckError(f"{words[0]} is not a number: {words[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"the run printed no {', '.join(missing)}")
    return found


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise CheckError(f"ngspice failed on {folder / name}")
    return log


def fit(root, folder, strong_v, weak_v, kit_root=None):
    """The fitted IIP3 of gm_ds at tt about the given gate biases, and the dividers."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_root = kit_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(Path(kit_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    limits = tomllib.loads((Path(root) / "signoff" / "mixer.limits.toml").read_text())
    (folder / "header.spice").write_text("\n".join(header(corner_of("mos_tt", limits))) + "\n")
    paths = dict(params=(Path(root) / "benches" / "sizing_params.spice").resolve(), netlist=(Path(root) / "views" / "gm_ds.spice").resolve())
    dividers = values(ngspice(folder, "dividers.sp", DECK.format(strong_v=strong_v, weak_v=weak_v, **paths)), ("divider_strong", "divider_weak"))
    step = SWEEP_V / 50
    ngspice(folder, "sweep.sp", SWEEP.format(strong_v=strong_v, weak_v=weak_v, d_s=dividers["divider_strong"], d_w=dividers["divider_weak"], sweep=SWEEP_V, step=step, **paths))
    try:
        table = np.loadtxt(folder / "transfer.txt")
    except (OSError, ValueError) as error:
        raise CheckError(f"{folder / 'transfer.txt'} cannot be read: {error}") from None
    if table.ndim != 2 or table.shape[1] < 2:
        raise CheckError(f"{folder / 'transfer.txt'} holds no transfer")
    return fitted_iip3_dbm(table[:, 0], table[:, 1]), dividers


def run(root=".", folder="build/iip3check", out=sys.stdout):
    """Both MW states: the bench's two-tone IIP3 (worse level) against the fit; rows of figures."""
    rows = []
    for mw_on in (1, 0):
        figures = simulate("gm_ds", "gm_twotone", ["mos_tt"], root, params={"mw_on": mw_on}, tag=f"iip3check_mw{mw_on}")["mos_tt"]
        bench = worse(figures["iip3_upper_dbm"], figures["iip3_lower_dbm"])
        fitted, dividers = fit(root, Path(folder) / f"mw{mw_on}", figures["gate_bias_v"], figures["weak_bias_v"] * mw_on)
        rows.append(dict(mw_on=mw_on, bench=bench, fit=fitted, **dividers))
        print(f"MW {'on at the default code' if mw_on else 'off (code 0)'}: dividers {dividers['divider_strong']:.3f} and {dividers['divider_weak']:.3f}, "
              f"fit {fitted:+.2f} dBm, bench {bench:+.2f} dBm", file=out)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kusp.iip3check", description="the transconductor's IIP3 against a polynomial fit of its DC transfer")
    parser.add_argument("--folder", default="build/iip3check")
    args = parser.parse_args(argv)
    try:
        rows = run(".", args.folder)
        for row in rows:
            compare(row["fit"], row["bench"])
    except CheckError as error:
        print(f"kusp.iip3check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
