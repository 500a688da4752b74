import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import twotone  # noqa: E402


def wave(path, amplitudes):
    """A coherent IF wave over the window, of the given amplitudes at 9 to 12 MHz."""
    time = np.arange(0.49e-6, 1.5e-6 + 1e-15, 10e-12)
    values = sum(amplitude * np.cos(2 * math.pi * frequency * time) for frequency, amplitude in amplitudes.items())
    path.write_text("".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, values)))
    return path


@pytest.mark.parametrize("low, high", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_level_takes_the_larger_im3_in_both_orders(tmp_path, low, high):
    path = wave(tmp_path / "if.wave", {9e6: low, 10e6: 0.02, 11e6: 0.02, 12e6: high})
    found = twotone.level(tmp_path, path, -40)
    assert found["im3"] == pytest.approx(2e-6, rel=1e-3)
    assert found["iip3"] == pytest.approx(-40 + 10 * math.log10(0.02 / 2e-6), abs=0.01)


def test_tone_amplitude_for_the_available_power():
    # -30 dBm available from 100 ohm is 28.28 mV of open-circuit differential peak
    assert 2 * twotone.amplitude_of(-30) == pytest.approx(0.028284, rel=1e-4)


def test_a_missing_measure_voids_the_run():
    with pytest.raises(twotone.BenchError, match="no ms_room"):
        twotone.measured("quad_room = 0.2\nms_room = failed\n", "ms_room")
    assert twotone.measured("ms_room          =  1.5e-01 at= 3e-7\n", "ms_room") == pytest.approx(0.15)


def test_a_run_without_im3_is_refused(tmp_path):
    path = wave(tmp_path / "if.wave", {10e6: 0.02, 11e6: 0.02})
    with pytest.raises(twotone.BenchError, match="no tone or no IM3"):
        twotone.level(tmp_path, path, -40)
