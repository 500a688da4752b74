#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kusp.loopgain import LoopError, margins, probe_run_loop_gain  # noqa: E402
from kusp.trim import held_sources  # noqa: E402

SENSE = "CMS"
BROKEN = "CMS_LOOP"

DECK = """cm_loop: the mixer's common-mode loop broken by a loop probe at its amplifier's input
.include {header}
.include {netlist}
Xdut VDD 0 VDDL RFP RFN LOP LON IFP IFN IREF TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0 mixer

* SUPPLIES, REFERENCE, SOURCES AT REST AND LOADS
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}
IREF IREF 0 20u
RRFP RFP 0 50
RRFN RFN 0 50
RLOP LOP 0 50
RLON LON 0 50
CIFP IFP 0 2p
CIFN IFN 0 2p

* TRIM AT THE REGISTER'S RESET CODE
* An AC run has no time in which to shift a code in, so the pins are held at the default
* code that the register resets to.
{trim}

.control
set num_threads=1
ac dec 20 1k 10G
wrdata voltage.ac v(xdut.{sense}) v(xdut.{broken})
alter v.xdut.vprobe acmag = 0
alter i.xdut.iprobe acmag = 1
ac dec 20 1k 10G
wrdata current.ac i(v.xdut.vprobe)
.endc
.end
"""


class BenchError(Exception):
    pass


def broken(netlist, cell="mixer"):
    """The netlist with the common-mode amplifier's input moved off the sense node onto a probe.
    Net and cell names match in any case (an extraction writes internal nets in lower case); an
    extraction may give the input device as several fingers, which must share their drain,
    source and bulk nets, so that one device's gate moves. With "rc" parasitics a terminal sits
    on a piece NET__* of its net, and a finger's gate on such a piece moves off it onto the probe,
    leaving out the few ohms of its gate wiring."""

    def net(node):
        return node.split("__")[0].lower()

    lines = netlist.splitlines()
    inside = False
    moved = []
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            out.append(f"VPROBE {BROKEN} {SENSE} DC 0 AC 1")
            out.append(f"IPROBE 0 {SENSE} DC 0 AC 0")
            inside = False
        elif inside and len(words) > 5 and words[0][0] in "XxMm" and net(words[2]) == SENSE.lower() and any(word.startswith("sg13_lv_") for word in words):
            words[2] = BROKEN
            line = " ".join(words)
            moved.append((frozenset((net(words[1]), net(words[3]))), net(words[4]), words[5].lower()))
        out.append(line)
    if len(set(moved)) != 1:
        raise BenchError(f"{len(set(moved))} devices of {cell} have their gate on {SENSE}, where the loop needs exactly one")
    return "\n".join(out) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bias = int(os.environ.get("SIGNOFF_TRIM_BIAS", "8"))
    bleed = int(os.environ.get("SIGNOFF_TRIM_BLEED", "4"))
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        (folder / "broken.spice").write_text(broken(netlist))
        deck = DECK.format(
            header=os.environ["SIGNOFF_HEADER"], netlist=folder / "broken.spice", trim=held_sources(bias, bleed), sense=SENSE.lower(), broken=BROKEN.lower()
        )
        (folder / "cm_loop.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "cm_loop.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "cm_loop.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"ngspice exited {run.returncode}, see {folder / 'cm_loop.log'}")
        frequency, loop = probe_run_loop_gain(folder / "voltage.ac", folder / "current.ac")
        found = margins(frequency, loop)
    except (BenchError, LoopError, OSError, KeyError) as error:
        print(f"cm_loop: {error}", file=sys.stderr)
        return 2
    print(f"pm_deg = {found.pm_deg:.6g}")
    print(f"dc_gain_db = {found.dc_gain_db:.6g}")
    print(f"unity_mhz = {found.unity_hz / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
