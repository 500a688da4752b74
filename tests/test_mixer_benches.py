import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cm_loop  # noqa: E402
from spectrum import amplitudes, read_wave  # noqa: E402

from kusp.loopgain import lc_break_loop_gain, margins, read_ac  # noqa: E402
from kusp.trim import held_sources  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
import signoff_run  # noqa: E402

HEADER = ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n"
PINS = "VDD 0 VDDL RFP RFN LOP LON IFP IFN IREF TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0"


def run_folder(tmp_path):
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "header.spice").write_text(HEADER)
    return tmp_path


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def surroundings(trim=True):
    lines = [
        f"Xdut {PINS} mixer",
        "VDD VDD 0 {vdd}",
        "VDDL VDDL 0 {vdd}",
        "IREF IREF 0 20u",
        "CIFP IFP 0 2p",
        "CIFN IFN 0 2p",
        "RLOP LOP 0 50",
        "RLON LON 0 50",
    ]
    if trim:
        lines.append(held_sources(8, 4))
    return "\n".join(lines) + "\n"


# COMMON-MODE LOOP: PROBE AGAINST A BREAK BY A LARGE INDUCTOR AND CAPACITOR
# The probe's figures are those of the cm_loop bench at tt in the mixer's signoff run, which
# runs on the extracted netlist (build/pex/mixer.spice); the break below is made in the same
# netlist at the same corner.
@pytest.mark.after_signoff
def test_cm_loop_probe_against_lc_break(tmp_path):
    folder = run_folder(tmp_path)
    figures = signoff_run.printed("cm_loop", "tt")

    # The inductor also takes the amplifier's input capacitance off the sense node, whose
    # 25 kohm source makes that a pole near 100 MHz, so the break reads about 2 degrees more
    # margin than the probe. A swapped sense is off by far more than the 3 degree window.
    netlist = cm_loop.broken((ROOT / "build" / "pex" / "mixer.spice").read_text())
    netlist = netlist.replace(f"VPROBE {cm_loop.BROKEN} {cm_loop.SENSE} DC 0 AC 1", f"LBREAK {cm_loop.BROKEN} {cm_loop.SENSE} 1e9")
    netlist = netlist.replace(f"IPROBE 0 {cm_loop.SENSE} DC 0 AC 0", f"CBREAK {cm_loop.BROKEN} inject 1\nVINJECT inject 0 DC 0 AC 1")
    (folder / "lc.spice").write_text(netlist)
    # The configuration's options, as signoff's header gives them to the probe's run: without
    # rshunt the extraction's floating metal leaves ngspice an operating point with the loop railed.
    options = tomllib.loads((ROOT / "signoff" / "mixer.toml").read_text())["spice"]["options"]
    deck = f"lc break\n.include header.spice\n.option {options}\n.include lc.spice\n{surroundings()}RRFP RFP 0 50\nRRFN RFN 0 50\n"
    deck += ".control\nset num_threads=1\nac dec 20 1k 10G\nwrdata lc.ac v(xdut.cms) v(xdut.cms_loop)\n.endc\n.end\n"
    ngspice(folder, "lc.sp", deck)
    found = margins(*lc_break_loop_gain(folder / "lc.ac"))
    assert found.pm_deg == pytest.approx(float(figures["pm_deg"]), abs=3.0)
    assert found.dc_gain_db == pytest.approx(float(figures["dc_gain_db"]), abs=0.5)


# CONVERSION GAIN AGAINST A SMALL-SIGNAL ESTIMATE
STEER_V = 0.23


def steered(netlist):
    """The quad held in one state by offsets on its gates, with ammeters in the two conducting drains."""
    out = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] in ("XQPP", "XQNN"):
            drain = words[1]
            words[1], words[2] = f"{drain}_Q", "GLP_S"
            out.append(f"VAM{drain} {drain} {drain}_Q 0")
            line = " ".join(words)
        elif words and words[0] in ("XQPN", "XQNP"):
            words[2] = "GLN_S"
            line = " ".join(words)
        elif words[:1] == [".ends"]:
            out.append(f"VSTEERP GLP_S GLP {STEER_V}")
            out.append(f"VSTEERN GLN_S GLN {-STEER_V}")
        out.append(line)
    return "\n".join(out) + "\n"


def test_the_conv_deck_holds_the_registers_reset_code():
    """conv.sp holds the DAC pins at its trim parameters, which must be the code the register
    resets to, the sizing's default."""
    from kusp.trim import defaults

    deck = (ROOT / "benches" / "conv.sp").read_text()
    assert f".param trim_bias={defaults()[0]} trim_bleed={defaults()[1]}\n" in deck
    assert "d_cosim" not in deck and deck.count("VHOLD_TRIM_") == 7


def conv_tran(folder):
    """The conv bench's first band alone, with the register's reset code on the trim pins."""
    deck = (ROOT / "benches" / "conv.sp").read_text()
    head = deck[: deck.index("* TRIM HELD")]
    head = head.replace(".param vdd=1.2\n", f".include header.spice\n.include {ROOT / 'views' / 'mixer.spice'}\n", 1)
    head += held_sources(8, 4) + "\n"
    head += ".options reltol=1e-4\n.control\nset num_threads=1\ntran 10p 170n 60n 10p\n"
    head += "let vif = v(IFP) - v(IFN)\nlet vrf = v(RFP) - v(RFN)\nwrdata if.wave vif\nwrdata rf.wave vrf\n.endc\n.end\n"
    ngspice(folder, "conv.sp", head)
    time, values = read_wave(folder / "if.wave")
    if_amplitude = amplitudes(time, values, [10e6], 70e-9, 170e-9)[10e6]
    time, values = read_wave(folder / "rf.wave")
    rf_amplitude = amplitudes(time, values, [2.41e9], 70e-9, 170e-9)[2.41e9]
    return 20 * math.log10(if_amplitude / rf_amplitude)


def ac_estimate(folder):
    (folder / "steered.spice").write_text(steered((ROOT / "views" / "mixer.spice").read_text()))
    deck = f"steered quad\n.include header.spice\n.include steered.spice\n{surroundings()}"
    deck += "VRFP rfp 0 DC 0 AC 0.5\nVRFN rfn 0 DC 0 AC -0.5\nRRFP rfp RFP 50\nRRFN rfn RFN 50\n"
    deck += "IZP 0 IFP DC 0 AC 0\nIZN 0 IFN DC 0 AC 0\n"
    deck += ".control\nset num_threads=1\nac lin 3 2.40G 2.42G\n"
    deck += "wrdata rf.ac v(RFP) v(RFN) i(v.xdut.vamifp) i(v.xdut.vamifn)\n"
    deck += "alter VRFP acmag = 0\nalter VRFN acmag = 0\nalter IZP acmag = 1\nalter IZN acmag = 1\nalter IZN acphase = 180\n"
    deck += "ac lin 3 9.9meg 10.1meg\nwrdata if.ac v(IFP) v(IFN)\n.endc\n.end\n"
    ngspice(folder, "steered.sp", deck)
    frequency, rf = read_ac(folder / "rf.ac", 4)
    assert frequency[1] == pytest.approx(2.41e9)
    frequency, outputs = read_ac(folder / "if.ac", 2)
    assert frequency[1] == pytest.approx(10e6)
    rf_pins = rf[0][1] - rf[1][1]
    quad_diff = rf[2][1] - rf[3][1]
    z_diff = outputs[0][1] - outputs[1][1]
    return 20 * math.log10(abs(2 / math.pi * quad_diff / 2 * z_diff / rf_pins))


@pytest.fixture(scope="module")
def bench_gain(tmp_path_factory):
    return conv_tran(run_folder(tmp_path_factory.mktemp("conv")))


def test_conv_gain_against_small_signal_estimate(tmp_path, bench_gain):
    folder = run_folder(tmp_path)
    bench = bench_gain
    estimate = ac_estimate(folder)
    # A sine LO of 0.23 V per side steers the quad more softly than the square wave of the
    # estimate, so the bench sits up to about 2 dB under it; a factor of 2 is 6 dB.
    assert estimate - 3.0 < bench < estimate + 1.0, (bench, estimate)


# THE GAIN CROSSCHECK ON THE MIXER
def test_gain_crosscheck_at_tt(tmp_path, bench_gain):
    from kusp.crosscheck import compare, estimate

    found = estimate(ROOT / "views" / "mixer.spice", tmp_path, os.environ["PDK_ROOT"])
    assert 0.5 < found.share <= 1.0 and 0.5 < found.divider_ms < 1.0
    assert abs(compare(found.gain_db, bench_gain)) <= 1.5
