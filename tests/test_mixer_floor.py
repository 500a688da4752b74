"""The mixer's floor bench: the twotone bench's own deck, sources, trim register with its
XSPICE bridges, tolerances, xtrtol, step and window, around the ideal mixer of
tests/cases/ideal_mixer.spice, whose IM3 is nil. Its IM3 bins must lie at least 20 dB under the
smallest IM3 that the twotone bench reports at any CI corner.
"""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kusp import decks

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import twotone  # noqa: E402
from spectrum import amplitudes, read_wave  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "ideal_mixer.spice"

# The largest IIP3 that the twotone bench printed at any CI corner, at each level: tt at both,
# +1.013 and +1.158 dBm at reltol 1e-6 and at 2e-8 alike (sizing report, floor of the twotone
# bench). The smallest IM3 is then 2 (P - IIP3) dBc at each level.
LARGEST_IIP3 = {-30: 1.01, -40: 1.16}
MARGIN_DB = 20.0


def floor_deck(folder, dbm):
    header = folder / "header.sp"
    header.write_text(".param vdd=1.2\n")
    amplitude = twotone.amplitude_of(dbm)
    return twotone.DECK.format(
        run="floor bench", dbm=dbm, amplitude=amplitude, negative=-amplitude, header=header, netlist=IDEAL,
        trim=twotone.trim_block(), trim_bias=8, trim_bleed=4, rooms_save="", rooms_meas="",
    )


def floor_dbc(folder, dbm):
    """IM3 of the ideal mixer under its fundamental, dBc; -200 where the bins hold nothing."""
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    text = floor_deck(folder, dbm)
    assert decks.check(text, folder) == []
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]
    assert "Override trtol to 1000000000 for xspice" in log, "the floor deck's step is not held as the twotone bench's"
    time, values = read_wave(folder / "if.wave")
    found = amplitudes(time, values, list(twotone.TONES.values()), twotone.START, twotone.STOP)
    fundamental = (found[twotone.TONES["tone_low"]] + found[twotone.TONES["tone_high"]]) / 2
    im3 = max(found[twotone.TONES["im3_low"]], found[twotone.TONES["im3_high"]])
    assert fundamental > 0
    return 20 * math.log10(max(im3, fundamental * 1e-10) / fundamental)


def test_floor_deck_holds_the_trim_register_and_the_step(tmp_path):
    text = floor_deck(tmp_path, -40)
    assert "aregister" in text and "set xtrtol=1e9" in text
    assert decks.check(text.replace("set xtrtol=1e9\n", ""), tmp_path)


@pytest.mark.parametrize("dbm", [-30, -40])
def test_mixer_floor_lies_20_db_under_the_smallest_im3(tmp_path, dbm):
    smallest = 2 * (dbm - LARGEST_IIP3[dbm])
    floor = floor_dbc(tmp_path / "floor", dbm)
    print(f"floor at {dbm} dBm: {floor:.1f} dBc, smallest IM3 of the twotone bench {smallest:.1f} dBc, margin {smallest - floor:.1f} dB")
    assert floor <= smallest - MARGIN_DB
