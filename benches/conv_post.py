#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import SpectrumError, amplitudes, read_wave  # noqa: E402

START, STOP = 160e-9, 260e-9
IF_HZ = 10e6
BANDS = {"2g4": (2.41e9, 2.4e9), "1g4": (1.41e9, 1.4e9), "3g6": (3.61e9, 3.6e9)}


def amplitude(path, frequency):
    time, values = read_wave(path)
    found = amplitudes(time, values, [frequency], START, STOP)[frequency]
    if not found > 0:
        raise SpectrumError(f"{path} holds no tone at {frequency:g} Hz")
    return found


def gain_db(folder, band):
    rf_hz, _ = BANDS[band]
    return 20 * math.log10(amplitude(folder / f"if_{band}.wave", IF_HZ) / amplitude(folder / f"rf_{band}.wave", rf_hz))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        gains = {band: gain_db(folder, band) for band in BANDS}
        lo_pins = amplitude(folder / "lo_2g4.wave", BANDS["2g4"][1])
        lo_at_if = amplitude(folder / "if_2g4.wave", BANDS["2g4"][1])
    except (SpectrumError, OSError) as error:
        print(f"conv_post: {error}", file=sys.stderr)
        return 2
    figures = {
        "gain_db": gains["2g4"],
        "delta_1g4_db": gains["1g4"] - gains["2g4"],
        "delta_3g6_db": gains["3g6"] - gains["2g4"],
        "lo_if_db": 20 * math.log10(lo_pins / lo_at_if),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
