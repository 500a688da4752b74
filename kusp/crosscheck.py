import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .trim import held_sources

WINDOW_DB = 1.5
RF_HZ = 2.41e9
IF_HZ = 10e6
OPERATING_POINT = ("gm_ms", "gm_mw", "divider_ms", "divider_mw", "share", "z_if")
STEER_V = 0.23  # the LO's peak at the quad gates, per side
GATE_BIAS = {"XRLBP": "GLP", "XRLBN": "GLN"}  # the LO gates' bias resistors from VLOCM
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

HEADER = ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n"
PINS = "VDD 0 VDDL RFP RFN LOP LON IFP IFN IREF TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0"

DECK = """gain crosscheck: operating point and small-signal terms of the mixer at tt, quad held in one state
.include header.spice
.include probed.spice
Xdut {pins} mixer
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}
IREF IREF 0 20u
CIFP IFP 0 2p
CIFN IFN 0 2p
RLOP LOP 0 50
RLON LON 0 50
VRFP rfp 0 DC 0 AC 0.5
VRFN rfn 0 DC 0 AC -0.5
RRFP rfp RFP 50
RRFN rfn RFN 50
ITESTP 0 IFP DC 0 AC 0
ITESTN 0 IFN DC 0 AC 0
{trim}
.control
set num_threads=1
op
let gm_ms = @n.xdut.xmsp.nsg13_lv_nmos[gm]
let gm_mw = @n.xdut.xmwp.nsg13_lv_nmos[gm]
echo "gm_ms = $&gm_ms"
echo "gm_mw = $&gm_mw"
set gm_strong = $&gm_ms
set gm_weak = $&gm_mw

* RF TERMS AT 2.41 GHZ
ac lin 3 2.40G 2.42G
let divider_ms = abs(v(xdut.GSP)[1] / v(RFP)[1])
let divider_mw = abs(v(xdut.GWP)[1] / v(RFP)[1])
let drive = $gm_strong * v(xdut.GSP)[1] + $gm_weak * v(xdut.GWP)[1]
let share = abs(i(v.xdut.vquad)[1] / drive)
echo "divider_ms = $&divider_ms"
echo "divider_mw = $&divider_mw"
echo "share = $&share"

* IF LOAD AT 10 MHZ, ONE SIDE
alter VRFP acmag = 0
alter VRFN acmag = 0
alter ITESTP acmag = 1
alter ITESTN acmag = 1
alter ITESTN acphase = 180
ac lin 3 9.9meg 10.1meg
let z_if = abs((v(IFP)[1] - v(IFN)[1]) / 2)
echo "z_if = $&z_if"
.endc
.end
"""


class CrossCheckError(Exception):
    pass


@dataclass
class Estimate:
    gm_ms: float  # S
    gm_mw: float
    divider_ms: float  # gate over RF pin, at 2.41 GHz
    divider_mw: float
    share: float  # RF current into the quad over the current the transconductor makes
    z_if: float  # ohm, one IF node at 10 MHz

    @property
    def gain(self):
        return 2 / math.pi * (self.gm_ms * self.divider_ms + self.gm_mw * self.divider_mw) * self.share * self.z_if

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)


def probed(netlist, steer_v=STEER_V):
    """The mixer with an ammeter between the tail node TP and the sources of its two quad
    switches, and the quad held in one state: the LO gates' bias lines offset by +-steer_v, so
    that XQPP and XQNN carry the tail currents as at the LO's positive peak, which is the
    state the hard-switching (2/pi) formula assumes."""
    lines = []
    moved = 0
    steered = 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] in ("XQPP", "XQPN"):
            if words[3] != "TP":
                raise CrossCheckError(f"{words[0]} has its source on {words[3]}, not TP")
            words[3] = "TP_QUAD"
            line = " ".join(words)
            moved += 1
        elif words and words[0] in GATE_BIAS:
            if words[1:3] != ["VLOCM", GATE_BIAS[words[0]]]:
                raise CrossCheckError(f"{words[0]} does not bias {GATE_BIAS[words[0]]} from VLOCM")
            words[1] = f"VLOCM_{words[0][-1]}"
            line = " ".join(words)
            steered += 1
        elif words[:2] == [".ends", "mixer"]:
            lines += ["VQUAD TP TP_QUAD 0", f"VSTEERP VLOCM_P VLOCM {steer_v:g}", f"VSTEERN VLOCM_N VLOCM {-steer_v:g}"]
        lines.append(line)
    if moved != 2:
        raise CrossCheckError(f"found {moved} of the two quad switches on TP")
    if steered != 2:
        raise CrossCheckError(f"found {steered} of the two LO gate bias resistors")
    return "\n".join(lines) + "\n"


def read_values(text):
    """The terms of the estimate from the run's log; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match and match.group(1) in OPERATING_POINT:
            try:
                value = float(match.group(2))
            except ValueError:
                raise CrossCheckError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise CrossCheckError(f"{match.group(1)} = {value} is not a positive number")
            found[match.group(1)] = value
    missing = [name for name in OPERATING_POINT if name not in found]
    if missing:
        raise CrossCheckError(f"the run printed no {', '.join(missing)}")
    return Estimate(**found)


def estimate(netlist, folder, kit_root="/opt/pdk"):
    """The small-signal gain of the mixer at tt from its operating point, in a run folder of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(kit_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "header.spice").write_text(HEADER)
    (folder / "probed.spice").write_text(probed(Path(netlist).read_text()))
    (folder / "deck.sp").write_text(DECK.format(pins=PINS, trim=held_sources(8, 4)))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise CrossCheckError(f"ngspice failed in {folder}")
    return read_values(log)


def compare(estimate_db, bench_db, window=WINDOW_DB):
    """The bench's gain less the estimate; outside the window it fails."""
    if not all(math.isfinite(value) for value in (estimate_db, bench_db)):
        raise CrossCheckError(f"gain figures {estimate_db} and {bench_db} are not both numbers")
    difference = bench_db - estimate_db
    if abs(difference) > window:
        raise CrossCheckError(f"the bench's {bench_db:.2f} dB lies {difference:+.2f} dB from the estimate of {estimate_db:.2f} dB, outside {window:g} dB")
    return difference


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kusp.crosscheck", description="the mixer's gain against (2/pi) gm RL at tt")
    parser.add_argument("bench_db", type=float, help="conv.gain_db at tt")
    parser.add_argument("--netlist", default="views/mixer.spice")
    parser.add_argument("--folder", default="build/crosscheck")
    args = parser.parse_args(argv)
    try:
        found = estimate(args.netlist, args.folder)
        difference = compare(found.gain_db, args.bench_db)
    except CrossCheckError as error:
        print(f"kusp.crosscheck: {error}", file=sys.stderr)
        return 1
    print(
        f"gm {1e3 * found.gm_ms:.2f} + {1e3 * found.gm_mw:.2f} mS, dividers {found.divider_ms:.3f} and {found.divider_mw:.3f}, "
        f"share {found.share:.3f}, load {found.z_if:.0f} ohm: estimate {found.gain_db:.2f} dB, bench {args.bench_db:.2f} dB ({difference:+.2f} dB)"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
