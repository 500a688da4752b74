#!/usr/bin/env python3
"""The mixer's IF offset: the LO running, the RF at rest, the trim at its code, and the IF
differential DC voltage averaged over whole LO periods.

The circuit around the mixer is the supply bench's (its deck in benches/supply.py up to its
control block), so that both benches see the same sources and loads. At any code but the
register's reset code the trim is loaded serially, as in the supply bench, and the window is
the supply bench's, 160 to 180 ns: 48 LO periods after a LOAD that changes the code and five
time constants of the LO gate bias. At the reset code (the sizing's default code, which the
register puts on the DAC pins from the start, and which a LOAD of it leaves there) DC sources
hold the pins at that code, so the run has no XSPICE device, and the window is 100 to 120 ns,
after the bias has settled from the LO's start. On the extracted mixer, four mismatch samples
at each of tt, ss_hot and ff_cold moved by 0.025 mV at most between the serial load with 160
to 180 ns and the held pins with 120 to 140 ns, and four others by 0.0021 mV at most between
120 to 140 and 100 to 120 ns with the pins held, at offsets up to 12.7 mV (README, Times).
Prints vos_mv (signed, IFP less IFN) and vos_abs_mv, and the codes on the DAC pins at the end.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from supply import DECK as SUPPLY, held_trim, trim_block  # noqa: E402,F401

from kusp.trim import TrimError, defaults  # noqa: E402

START, STOP = 160e-9, 180e-9  # after a LOAD that changes the code
AT_RESET = 100e-9, 120e-9  # at the register's reset code
LO_HZ = 2.4e9

# The codes that the register put on the pins at the run's end, for the benches to check.
READBACK = """let code_bias = 8 * (v(TRIM_BIAS3) gt 0.6) + 4 * (v(TRIM_BIAS2) gt 0.6) + 2 * (v(TRIM_BIAS1) gt 0.6) + (v(TRIM_BIAS0) gt 0.6)
let code_bleed = 4 * (v(TRIM_BLEED2) gt 0.6) + 2 * (v(TRIM_BLEED1) gt 0.6) + (v(TRIM_BLEED0) gt 0.6)
let loaded_bias = code_bias[length(code_bias) - 1]
let loaded_bleed = code_bleed[length(code_bleed) - 1]
echo "trim_bias_loaded = $&loaded_bias"
echo "trim_bleed_loaded = $&loaded_bleed"
"""

# THE STEP
# xtrtol=7 keeps ngspice's default trtol, which it cuts to 1 when XSPICE models (the register)
# are in the circuit, and the step is 20 ps at most, 21 a LO period. Against trtol 1 and 10 ps,
# six samples at the three corners moved by 0.011 mV at most, for 0.57 of the CPU (README, Times).
CONTROL = """
.control
set num_threads=1
set xtrtol=7
tran 10p {stop:g} 0 20p
let vif = v(IFP) - v(IFN)
meas tran vos avg vif from={start:g} to={stop:g}
let vos_mv = 1000 * vos
let vos_abs_mv = abs(vos_mv)
echo "vos_mv = $&vos_mv"
echo "vos_abs_mv = $&vos_abs_mv"
{READBACK}.endc
.end
"""


class BenchError(Exception):
    pass


def window(bias, bleed, reset):
    """The averaging window: earlier at the register's reset code, where no pin changes."""
    return AT_RESET if (bias, bleed) == tuple(reset) else (START, STOP)


def whole_periods(start=START, stop=STOP, frequency=LO_HZ):
    """The window must hold a whole number of LO periods, or the LO's ripple biases the average."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise BenchError(f"the window of {stop - start:g} s holds {periods:g} LO periods, not a whole number")
    return round(periods)


def deck(header, netlist, bias, bleed, supply=SUPPLY, control=None, title=None, span=(START, STOP), trim=None):
    """The supply bench's circuit at the given trim codes with another control block: the
    offset deck over the window span unless control and title name another; the trim loaded
    serially unless trim gives other lines."""
    control = control or CONTROL.format(start=span[0], stop=span[1], READBACK=READBACK)
    if "\n.control" not in supply:
        raise BenchError("the supply deck has no control block")
    circuit = supply[: supply.index("\n.control")].format(header=header, netlist=netlist, trim_bias=bias, trim_bleed=bleed, trim=trim or trim_block())
    _, *body = circuit.splitlines()
    lines = [title or "offset: the mixer's IF differential DC with the LO running, no RF, trim loaded serially", *body]
    return "\n".join(lines) + control


def printed(log, names, error=None):
    """The NAME = VALUE lines of a run's log for the given names; a missing or garbled one fails."""
    error = error or BenchError
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise error(f"the run printed {words[0]} = {words[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"the run printed no {', '.join(missing)}")
    return found


def figures(log):
    return printed(log, ("vos_mv", "vos_abs_mv", "trim_bias_loaded", "trim_bleed_loaded"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bias = int(os.environ.get("SIGNOFF_TRIM_BIAS", "8"))
    bleed = int(os.environ.get("SIGNOFF_TRIM_BLEED", "4"))
    try:
        span = window(bias, bleed, defaults())
        whole_periods(*span)
        held = held_trim(bias, bleed) if span == AT_RESET else None
        title = "offset: the mixer's IF differential DC with the LO running, no RF, trim held at the reset code" if held else None
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], bias, bleed, span=span, trim=held, title=title)
        (folder / "offset.sp").write_text(text)
        spiceinit = folder / ".spiceinit"
        if not spiceinit.is_file():
            spiceinit.write_text((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text())
        done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        (folder / "offset.log").write_text(log)
        if done.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
            raise BenchError(f"ngspice failed in {folder}")
        found = figures(log)
        if (found["trim_bias_loaded"], found["trim_bleed_loaded"]) != (bias, bleed):
            raise BenchError(f"the register loaded {found['trim_bias_loaded']:g} and {found['trim_bleed_loaded']:g}, not {bias} and {bleed}")
    except (BenchError, TrimError, KeyError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 2
    for name in ("vos_mv", "vos_abs_mv", "trim_bias_loaded", "trim_bleed_loaded"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
