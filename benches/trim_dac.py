#!/usr/bin/env python3
"""The trim DACs' transfer: every TRIM_BIAS code (0 to 15, bleed at its default) and every
TRIM_BLEED code (0 to 7, bias at its default), loaded serially through the co-simulated
register into the supply bench's circuit, with the MW and bleed currents of one side printed
per code.

Each run loads two frames: the default codes first (LOAD at 82 ns), then the code under test
(LOAD at 182 ns), so that a code is reached from the default as a part in use reaches it.
MW's current is the drain current of XMWP; the bleed's is what XPBP and the switched steps
(XNBSP0 to XNBSP2) deliver into the tail node TP. The transfer is averaged over 20 LO periods
from 260 ns, 78 ns after the second LOAD as in the supply bench. MW's current at code 0 is
also averaged over 20 LO periods that open five MW gate-bias time constants after the second
LOAD (the time constant by hand: the 20 kohm gate resistor into the 100 fF coupling capacitor
and MW's gate, about 2.3 ns).
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402

BIAS_CODES = range(16)
BLEED_CODES = range(8)
SECOND_S = 100e-9  # the second frame starts this much after the first
LOAD_S = 82e-9 + SECOND_S  # the second LOAD's rising edge
TAU_S = 20e3 * 115e-15  # MW's gate bias: 20 kohm into the 100 fF coupling and MW's gate
LO_PERIOD_S = 1 / 2.4e9
WAIT = (LOAD_S + 5 * TAU_S, LOAD_S + 5 * TAU_S + 20 * LO_PERIOD_S)  # code 0's window
SETTLED = (LOAD_S + 78e-9, LOAD_S + 78e-9 + 20 * LO_PERIOD_S)  # the transfer's window
SOURCES = ("VSCLK", "VSDI", "VLOAD")
DEVICES = ["xmwp", "xpbp", "xnbsp0", "xnbsp1", "xnbsp2"]
MODELS = {"xmwp": "nsg13_lv_nmos", "xpbp": "nsg13_lv_pmos", "xnbsp0": "nsg13_lv_nmos", "xnbsp1": "nsg13_lv_nmos", "xnbsp2": "nsg13_lv_nmos"}

# The offset bench's step: ngspice's default trtol and 20 ps at most. Against trtol 1 and 10 ps,
# codes (8, 4), (0, 4) and (8, 7) moved by 0.02 % at most, for 0.6 of the CPU (README, Times).
CONTROL = """
.control
set num_threads=1
set xtrtol=7
save all {saved}
tran 10p {stop:g} 0 20p
{measures}
let mw_ua = 1e6 * abs(mw)
let mw_wait_ua = 1e6 * abs(mw_wait)
let bleed_ua = 1e6 * (abs(pb) + abs(s0) + abs(s1) + abs(s2))
echo "mw_ua = $&mw_ua"
echo "mw_wait_ua = $&mw_wait_ua"
echo "bleed_ua = $&bleed_ua"
{readback}.endc
.end
"""


class BenchError(Exception):
    pass


def control():
    """The control block: device currents saved over time and averaged over the window."""
    parameters = {name: f"@n.xdut.{name}.{MODELS[name]}[ids]" for name in DEVICES}
    names = {"xmwp": "mw", "xpbp": "pb", "xnbsp0": "s0", "xnbsp1": "s1", "xnbsp2": "s2"}
    window = f"from={SETTLED[0]:g} to={SETTLED[1]:g}"
    measures = [f"meas tran {names[name]} avg {parameter} {window}" for name, parameter in parameters.items()]
    measures.append(f"meas tran mw_wait avg {parameters['xmwp']} from={WAIT[0]:g} to={WAIT[1]:g}")
    return CONTROL.format(saved=" ".join(parameters.values()), stop=SETTLED[1], measures="\n".join(measures), readback=offset.READBACK)


def frames(first, second, vdd=1.2):
    """SCLK, SDI and LOAD for two serial frames (bias, bleed), timed as the supply bench's one:
    seven SCLK rising edges at 15 to 75 ns MSB first, LOAD at 82 ns, the second 100 ns later."""
    clock, data, load = ["0 0"], ["0 0"], ["0 0"]
    for offset_ns, (bias, bleed) in ((0, first), (SECOND_S * 1e9, second)):
        frame = 8 * bias + bleed
        for bit in range(7):
            value = vdd * ((frame >> (6 - bit)) & 1)
            edge = offset_ns + 15 + 10 * bit
            clock += [f"{edge:g}n 0", f"{edge + 0.1:g}n {vdd:g}", f"{edge + 5:g}n {vdd:g}", f"{edge + 5.1:g}n 0"]
            data += [f"{edge - 4.9:g}n {data[-1].split()[1]}", f"{edge - 4.8:g}n {value:g}"]
        data += [f"{offset_ns + 80:g}n {data[-1].split()[1]}", f"{offset_ns + 80.1:g}n 0"]
        load += [f"{offset_ns + 82:g}n 0", f"{offset_ns + 82.1:g}n {vdd:g}", f"{offset_ns + 87:g}n {vdd:g}", f"{offset_ns + 87.1:g}n 0"]
    return [f"VSCLK sclk_a 0 PWL({' '.join(clock)})", f"VSDI sdi_a 0 PWL({' '.join(data)})", f"VLOAD load_a 0 PWL({' '.join(load)})"]


def two_frames(text, first, second):
    """The deck with the supply bench's one-frame sources replaced by two frames."""
    out, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in SOURCES:
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        out.append(line)
    missing = [name for name in SOURCES if not any(line.split()[:1] == [name] for line in text.splitlines())]
    if missing:
        raise BenchError(f"the supply bench has no {', '.join(missing)}")
    at = next(index for index, line in enumerate(out) if line.startswith(".model to_digital"))
    return "\n".join(out[:at] + frames(first, second) + out[at:]) + "\n"


def read(log):
    return offset.printed(log, ("mw_ua", "mw_wait_ua", "bleed_ua", "trim_bias_loaded", "trim_bleed_loaded"), BenchError)


def one(folder, header, netlist, bias, bleed, default):
    folder = folder / f"bias{bias}_bleed{bleed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    title = "trim_dac: MW and bleed currents at one code, loaded serially"
    (folder / "deck.sp").write_text(two_frames(offset.deck(header, netlist, bias, bleed, control=control(), title=title), default, (bias, bleed)))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise BenchError(f"ngspice failed in {folder}")
    found = read(log)
    if (found["trim_bias_loaded"], found["trim_bleed_loaded"]) != (bias, bleed):
        raise BenchError(f"{folder}: the register loaded {found['trim_bias_loaded']:g} and {found['trim_bleed_loaded']:g}")
    return found


def main():
    import tomllib

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sizing = tomllib.loads((ROOT / "sizing" / "mixer.toml").read_text())
    bias_default, bleed_default = sizing["weak"]["code"], sizing["circuit"]["bleed"]["code"]
    jobs = [(code, bleed_default) for code in BIAS_CODES] + [(bias_default, code) for code in BLEED_CODES if code != bleed_default]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        with ThreadPoolExecutor(max_workers=int(os.environ.get("SIGNOFF_WORKERS", os.cpu_count() or 1))) as pool:
            runs = dict(zip(jobs, pool.map(lambda job: one(folder, header, netlist, *job, (bias_default, bleed_default)), jobs)))
    except (BenchError, OSError) as error:
        print(f"trim_dac: {error}", file=sys.stderr)
        return 2
    for code in BIAS_CODES:
        print(f"mw_ua_code{code} = {runs[(code, bleed_default)]['mw_ua']:.6g}")
    for code in BLEED_CODES:
        print(f"bleed_ua_code{code} = {runs[(bias_default, code)]['bleed_ua']:.6g}")
    print(f"mw_ua_code0_after_wait = {runs[(0, bleed_default)]['mw_wait_ua']:.6g}")
    print(f"wait_ns = {1e9 * (WAIT[0] - LOAD_S):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
