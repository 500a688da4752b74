#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from rooms import BenchError, least_rooms, measured, rooms_control, rooms_of  # noqa: E402
from spectrum import SpectrumError, amplitudes, read_wave  # noqa: E402
from supply import held_trim, trim_block  # noqa: E402

sys.path.insert(0, str(ROOT))
from kusp.trim import TrimError, defaults  # noqa: E402

SOURCE_OHMS = 100.0
# The window is 1 us, whole periods of every tone and of the 1 MHz spacing. It starts 0.5 us
# in, because at ss_hot the bias and the common-mode loop are still settling at 0.2 us, and
# the slow drift of the gain that leaks into the IM3 bins halved the lower level's IIP3.
START, STOP = 0.5e-6, 1.5e-6
TONES = {"im3_low": 9e6, "tone_low": 10e6, "tone_high": 11e6, "im3_high": 12e6}
TYPICAL = "tt"
FLOOR = 1e-9  # IM3 under -180 dBc is numerical noise, not a product

DECK = """twotone: {run}, two tones at {dbm:g} dBm each
.include {header}
.include {netlist}
.param trim_bias={trim_bias} trim_bleed={trim_bleed}
Xdut VDD 0 VDDL RFP RFN LOP LON IFP IFN IREF TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0 mixer

* SUPPLIES, REFERENCE AND LOADS
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}
IREF IREF 0 20u
CIFP IFP 0 2p
CIFN IFN 0 2p

* RF SOURCE, 100 OHM DIFFERENTIAL, TWO TONES
VRFP1 rfp1 0 SIN(0 {amplitude:.6g} 2.410G)
VRFP2 rfp rfp1 SIN(0 {amplitude:.6g} 2.411G)
VRFN1 rfn1 0 SIN(0 {negative:.6g} 2.410G)
VRFN2 rfn rfn1 SIN(0 {negative:.6g} 2.411G)
RRFP rfp RFP 50
RRFN rfn RFN 50

* LO, 0 DBM FROM 100 OHM DIFFERENTIAL
VLOP lop 0 SIN(0 0.4472 2.4G)
VLON lon 0 SIN(0 -0.4472 2.4G)
RLOP lop LOP 50
RLON lon LON 50

{trim}
* The step is held at 20 ps, 21 a LO period: a step that follows the signal makes the
* discretisation time-varying and leaves IM3 far above that of the circuit. Against 10 ps on the
* extracted mixer, IIP3 moved by 0.07 dB at most and the IM3 slope by 0.0003, for half the CPU
* (README, Times). trtol=1e9 holds it, and xtrtol in
* the control block keeps ngspice from setting trtol back to 1 for the trim block's XSPICE
* devices. Newton's error is relative to the IF nodes' 0.9 V: at reltol 1e-6 the floor bench
* put IM3 at -86.6 dBc at -40 dBm, 4.3 dB under the smallest IM3 where it must lie 20 dB under,
* and at 2e-8 it puts it at -113.1 dBc. With the step held, reltol 2e-8 costs no more CPU than
* 1e-6 and moves no figure by more than 0.01 dB (sizing report, floor of the twotone bench).
.options reltol=2e-8 vntol=1e-9 abstol=1e-14 trtol=1e9
.control
set num_threads=1
set xtrtol=1e9
{rooms_save}
tran 20p 1.5u 0.49u 20p
let vif = v(IFP) - v(IFN)
wrdata if.wave vif
let quad_current = -i(VDDL)
{rooms_meas}
meas tran quad_least min quad_current from=0.5u to=1.5u
meas tran if_cm avg v(IFP) from=0.5u to=1.5u
.endc
.end
"""
PINS = re.search(r"(?m)^Xdut (.+) mixer$", DECK)[1].split()


def amplitude_of(dbm):
    """Open-circuit peak voltage per side of one tone of the given available power."""
    return math.sqrt(2 * 10 ** (dbm / 10) * 1e-3 * SOURCE_OHMS)


def level(folder, wave, dbm):
    """Fundamental and IM3 amplitudes of one run, and its input intercept."""
    time, values = read_wave(wave)
    found = amplitudes(time, values, list(TONES.values()), START, STOP)
    fundamental = (found[TONES["tone_low"]] + found[TONES["tone_high"]]) / 2
    im3 = max(found[TONES["im3_low"]], found[TONES["im3_high"]])
    if not (fundamental > 0 and im3 > fundamental * FLOOR):
        raise BenchError(f"{wave} holds no tone or no IM3 product above {20 * math.log10(FLOOR):.0f} dBc")
    return {"fund": fundamental, "im3": im3, "iip3": dbm + 10 * math.log10(fundamental / im3)}


def run(folder, name, text):
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise BenchError(f"ngspice failed in {folder}")
    return folder, log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    conditions = tomllib.loads((ROOT / "sizing" / "mixer.toml").read_text())["conditions"]
    upper, lower = conditions["upper_dbm"], conditions["lower_dbm"]
    bias = int(os.environ.get("SIGNOFF_TRIM_BIAS", "8"))
    bleed = int(os.environ.get("SIGNOFF_TRIM_BLEED", "4"))
    common = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], trim_bleed=bleed)
    runs = {"upper": (upper, bias), "lower": (lower, bias)}
    if os.environ.get("SIGNOFF_CORNER") == TYPICAL:
        runs["mw_off"] = (lower, 0)

    def one(item):
        name, (dbm, code) = item
        amplitude = amplitude_of(dbm)
        # At the register's reset code DC sources hold the pins (supply.held_trim); the MW-off
        # run's code 0 is loaded serially.
        trim = held_trim(code, bleed) if (code, bleed) == reset else trim_block()
        text = DECK.format(run=name, dbm=dbm, amplitude=amplitude, negative=-amplitude, trim_bias=code, trim=trim, rooms_save=save, rooms_meas=measures, **common)
        return name, run(folder, name, text)

    try:
        reset = defaults()
        devices = rooms_of(common["netlist"], PINS)
        save, measures = rooms_control(devices, START, STOP)
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            done = dict(pool.map(one, runs.items()))
        results = {name: level(path, path / "if.wave", runs[name][0]) for name, (path, _) in done.items()}
        rooms = {name: dict(least_rooms(log, devices), **{key: measured(log, key) for key in ("quad_least", "if_cm")}) for name, (_, log) in done.items()}
    except (BenchError, SpectrumError, TrimError, OSError, KeyError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 2

    step = upper - lower
    figures = [
        ("iip3_dbm", results["upper"]["iip3"]),
        ("iip3_dbm", results["lower"]["iip3"]),
        ("iip3_upper_dbm", results["upper"]["iip3"]),
        ("iip3_lower_dbm", results["lower"]["iip3"]),
        ("im3_slope", 20 * math.log10(results["upper"]["im3"] / results["lower"]["im3"]) / step),
        ("fund_slope", 20 * math.log10(results["upper"]["fund"] / results["lower"]["fund"]) / step),
        ("ms_room_v", rooms["upper"]["ms_room"]),
        ("quad_room_v", rooms["upper"]["quad_room"]),
        ("inj_room_v", rooms["upper"]["inj_room"]),
        ("quad_least_ma", 1000 * rooms["upper"]["quad_least"]),
    ]
    if "mw_off" in results:
        figures += [
            ("ds_gain_db", results["lower"]["iip3"] - results["mw_off"]["iip3"]),
            ("if_cm_v", rooms["lower"]["if_cm"]),
            ("mw_off_if_cm_v", rooms["mw_off"]["if_cm"]),
            ("mw_off_ms_room_v", rooms["mw_off"]["ms_room"]),
            ("mw_off_quad_room_v", rooms["mw_off"]["quad_room"]),
            ("mw_off_inj_room_v", rooms["mw_off"]["inj_room"]),
        ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
