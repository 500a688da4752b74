import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import drops  # noqa: E402
import rooms  # noqa: E402
import supply  # noqa: E402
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
    with pytest.raises(rooms.BenchError, match="no ms_room"):
        rooms.measured("quad_room = 0.2\nms_room = failed\n", "ms_room")
    with pytest.raises(rooms.BenchError, match="no ms_room, but 'nan'"):
        rooms.measured("ms_room = nan\n", "ms_room")
    assert rooms.measured("ms_room          =  1.5e-01 at= 3e-7\n", "ms_room") == pytest.approx(0.15)


def test_a_run_without_im3_is_refused(tmp_path):
    path = wave(tmp_path / "if.wave", {10e6: 0.02, 11e6: 0.02})
    with pytest.raises(twotone.BenchError, match="no tone or no IM3"):
        twotone.level(tmp_path, path, -40)


def room_log(values):
    return "".join(f"room_{name}          =  {value:.4e} at=  5.1e-07\n" for name, value in values.items())


def schematic_rooms():
    return rooms.rooms_of(ROOT / "views" / "mixer.spice", twotone.PINS)


@pytest.mark.parametrize("first, second", [(0.12, 0.08), (0.08, 0.12)])
def test_least_room_of_each_kind_in_both_orders(first, second):
    devices = schematic_rooms()
    values = {name: 0.3 for _, name, _, _, _ in devices}
    values.update(xmsp=first, xmsn=second, xqpp=first, xqnn=second, xpip=second, xpin=first)
    found = rooms.least_rooms(room_log(values), devices)
    assert found == {"ms_room": pytest.approx(0.08), "quad_room": pytest.approx(0.08), "inj_room": pytest.approx(0.08)}


def test_a_missing_room_voids_the_run():
    devices = schematic_rooms()
    values = {name: 0.3 for _, name, _, _, _ in devices}
    del values["xqnp"]
    with pytest.raises(rooms.BenchError, match="no room_xqnp"):
        rooms.least_rooms(room_log(values), devices)


def saved_before_run(text):
    """Device parameters that a control block reads, and those saved before its tran line."""
    read = set(re.findall(r"@n\.[\w.]+\[\w+\]", text))
    before = text[: text.index("\ntran ")]
    saved = set(word for line in before.splitlines() if line.startswith("save ") for word in line.split()[1:])
    return read, saved


@pytest.mark.parametrize("netlist", ["views/mixer.spice", "tests/cases/extracted_rooms.spice"])
def test_every_vdsat_the_benches_read_is_saved_over_time(netlist):
    # Unsaved, ngspice keeps a device parameter's last point only, and a room taken from it
    # misses the LO's swing of VDSAT (at ss_hot the quad room read 0.145 V so, and 0.088 V saved).
    save, measures = rooms.rooms_control(rooms.rooms_of(ROOT / netlist, twotone.PINS), twotone.START, twotone.STOP)
    supply_deck = supply.deck("h.spice", ROOT / netlist, 8, 4, *rooms.rooms_control(rooms.rooms_of(ROOT / netlist, supply.PINS), supply.START, supply.STOP), drops.terminals(ROOT / netlist, supply.PINS))
    for text in (save + "\ntran 10p 1u\n" + measures, supply_deck):
        read, saved = saved_before_run(text)
        assert read and read <= saved
