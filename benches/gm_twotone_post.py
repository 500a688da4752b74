#!/usr/bin/env python3
import math
import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import SpectrumError, amplitudes, largest, read_wave  # noqa: E402

START, STOP = 0.1e-6, 1.1e-6
TONES = {"im3_low": 2.409e9, "tone_low": 2.410e9, "tone_high": 2.411e9, "im3_high": 2.412e9}


def level(path, dbm):
    time, values = read_wave(path)
    found = amplitudes(time, values, list(TONES.values()), START, STOP)
    named = {name: found[frequency] for name, frequency in TONES.items()}
    fundamental = (named["tone_low"] + named["tone_high"]) / 2
    _, im3 = largest({"im3_low": named["im3_low"], "im3_high": named["im3_high"]})
    if im3 <= 0 or fundamental <= 0:
        raise SpectrumError(f"{path} holds no tone or no IM3 product")
    ratio_db = 20 * math.log10(fundamental / im3)
    return {"fund": fundamental, "im3": im3, "iip3": dbm + ratio_db / 2, "im3_dbc": -ratio_db}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sizing = tomllib.loads(Path("sizing/mixer.toml").read_text())["conditions"]
    upper_dbm, lower_dbm = sizing["upper_dbm"], sizing["lower_dbm"]
    try:
        upper = level(folder / "upper.wave", upper_dbm)
        lower = level(folder / "lower.wave", lower_dbm)
    except (SpectrumError, OSError) as error:
        print(f"gm_twotone_post: {error}", file=sys.stderr)
        return 2
    step = upper_dbm - lower_dbm
    figures = {
        "iip3_upper_dbm": upper["iip3"],
        "iip3_lower_dbm": lower["iip3"],
        "oip3_ma": 1000 * upper["fund"] * math.sqrt(upper["fund"] / upper["im3"]),
        "im3_upper_dbc": upper["im3_dbc"],
        "im3_lower_dbc": lower["im3_dbc"],
        "im3_slope": 20 * math.log10(upper["im3"] / lower["im3"]) / step,
        "fund_slope": 20 * math.log10(upper["fund"] / lower["fund"]) / step,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
