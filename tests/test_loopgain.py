import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kusp.loopgain import LoopError, lc_break_loop_gain, margins, probe_loop_gain, probe_run_loop_gain, read_ac

CASES = Path(__file__).parent / "cases"
PROBE_DECK = CASES / "two_pole_loop.sp"
LC_DECK = CASES / "two_pole_loop_lc.sp"


# DECKS

def parameters(deck):
    line = next(line for line in deck.read_text().splitlines() if line.startswith(".param"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def run(deck, folder, **changes):
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    for name, value in changes.items():
        text, found = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value:.9g}", text)
        assert found == 1, f"no parameter {name} in {deck.name}"
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def analytic(values):
    """DC gain in dB, unity in Hz and phase margin of the two-pole loop of the decks."""
    # T(s) = gain rin/(rin + rout) / ((1 + s r1 c1)(1 + s r2 c2)): driver gain, divider of rout into rin, two buffered RC poles
    gain = values["gain"] * values["rin"] / (values["rin"] + values["rout"])
    first = 1 / (2 * math.pi * values["r1"] * values["c1"])
    second = 1 / (2 * math.pi * values["r2"] * values["c2"])

    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return 20 * math.log10(gain), unity, margin


@pytest.fixture(scope="module")
def probe_run(tmp_path_factory):
    return run(PROBE_DECK, tmp_path_factory.mktemp("probe"))


# LOOP PROBE

def test_probe_matches_analytic_loop(probe_run):
    dc_gain_db, unity_hz, pm_deg = analytic(parameters(PROBE_DECK))
    found = margins(*probe_run_loop_gain(probe_run / "voltage.ac", probe_run / "current.ac"))
    assert found.pm_deg == pytest.approx(pm_deg, abs=1)
    assert found.dc_gain_db == pytest.approx(dc_gain_db, abs=0.1)
    assert found.unity_hz == pytest.approx(unity_hz, rel=0.01)


# Driven by a voltage, v(y) carries all of T; driven by a current, the current does.
@pytest.mark.parametrize("limit, rout, rin", [("voltage", 1e-3, 4e3), ("current", 1e6, 1.0)])
def test_probe_at_both_limits(tmp_path, limit, rout, rin):
    values = dict(parameters(PROBE_DECK), rout=rout, rin=rin)
    values["gain"] = 1000 * (rin + rout) / rin
    folder = run(PROBE_DECK, tmp_path, rout=rout, rin=rin, gain=values["gain"])
    _, _, pm_deg = analytic(values)

    frequency, loop = probe_run_loop_gain(folder / "voltage.ac", folder / "current.ac")
    assert margins(frequency, loop).pm_deg == pytest.approx(pm_deg, abs=1)

    _, (tv_x, tv_y) = read_ac(folder / "voltage.ac", 2)
    _, (ti_probe,) = read_ac(folder / "current.ac", 1)
    half = -tv_x / tv_y if limit == "voltage" else (-ti_probe - 1) / ti_probe
    assert margins(frequency, half).pm_deg == pytest.approx(pm_deg, abs=1)


def swapped_nodes(tv_x, tv_y, ti_probe):
    return probe_loop_gain(tv_y, tv_x, -ti_probe)


def current_into_y(tv_x, tv_y, ti_probe):
    return probe_loop_gain(tv_x, tv_y, ti_probe)


@pytest.mark.parametrize("plant", [swapped_nodes, current_into_y])
def test_wrong_probe_sense_is_caught(probe_run, plant):
    _, _, pm_deg = analytic(parameters(PROBE_DECK))
    frequency, (tv_x, tv_y) = read_ac(probe_run / "voltage.ac", 2)
    _, (ti_probe,) = read_ac(probe_run / "current.ac", 1)
    try:
        found = margins(frequency, plant(tv_x, tv_y, ti_probe)).pm_deg
    except LoopError:
        return
    assert abs(found - pm_deg) > 1


# LC BREAK

def test_lc_break_matches_probe(tmp_path, probe_run):
    _, _, pm_deg = analytic(parameters(LC_DECK))
    folder = run(LC_DECK, tmp_path)
    found = margins(*lc_break_loop_gain(folder / "loop.ac"))
    probed = margins(*probe_run_loop_gain(probe_run / "voltage.ac", probe_run / "current.ac"))
    assert found.pm_deg == pytest.approx(pm_deg, abs=1)
    assert found.pm_deg == pytest.approx(probed.pm_deg, abs=1)


# MARGINS

FREQUENCY = np.logspace(0, 8, 81)


def test_loop_below_unity_is_an_error():
    with pytest.raises(LoopError, match="never falls through 1"):
        margins(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))


def test_loop_above_unity_is_an_error():
    with pytest.raises(LoopError, match="never falls through 1"):
        margins(FREQUENCY, 1e3 / (1 + 1j * FREQUENCY / 1e9))


def test_nan_is_an_error():
    loop = 1e3 / (1 + 1j * FREQUENCY / 1e3)
    loop[40] = np.nan
    with pytest.raises(LoopError, match="NaN"):
        margins(FREQUENCY, loop)


@pytest.mark.parametrize("order", [1, -1])
def test_unity_interpolates_in_log_frequency(order):
    frequency = [1e2, 1e3, 1e4]
    loop = [10, 4 * np.exp(-1j * np.radians(80)), 0.5 * np.exp(-1j * np.radians(100))]
    found = margins(frequency[::order], loop[::order])

    # log10 |T| falls from log10 4 to log10 0.5, two thirds of the way at unity
    assert found.unity_hz == pytest.approx(10 ** (3 + 2 / 3), rel=1e-9)
    assert found.pm_deg == pytest.approx(180 - 80 - 20 * 2 / 3, abs=1e-9)
    assert found.dc_gain_db == pytest.approx(20)


# READING

ONE_SCALE_PER_VECTOR = """\
 1.00000000e+01  4.99507006e-01 -1.56924754e-02  1.00000000e+01 -4.99507006e-04  1.56924754e-05
 3.16227766e+01  4.95113426e-01 -4.91874804e-02  3.16227766e+01 -4.95113426e-04  4.91874804e-05
"""
SINGLE_SCALE = """\
 frequency       v(b)            v(b)            i(VPROBE)       i(VPROBE)
 1.00000000e+01  4.99507006e-01 -1.56924754e-02 -4.99507006e-04  1.56924754e-05
 3.16227766e+01  4.95113426e-01 -4.91874804e-02 -4.95113426e-04  4.91874804e-05
"""


@pytest.mark.parametrize("text", [ONE_SCALE_PER_VECTOR, SINGLE_SCALE])
def test_both_wrdata_layouts(tmp_path, text):
    (tmp_path / "run.ac").write_text(text)
    frequency, (voltage, current) = read_ac(tmp_path / "run.ac", 2)
    assert frequency.tolist() == [10.0, 31.6227766]
    assert voltage[1] == pytest.approx(0.495113426 - 0.0491874804j)
    assert current[0] == pytest.approx(-4.99507006e-04 + 1.56924754e-05j)


@pytest.mark.parametrize(
    "text, count, message",
    [
        ("", 1, "fewer than"),
        (" 1.0 2.0 3.0\n 2.0 oops 3.0\n", 1, "not a number"),
        (" 1.0 2.0 3.0\n 2.0 3.0\n", 1, "columns"),
        (ONE_SCALE_PER_VECTOR, 3, "do not hold 3 complex vectors"),
    ],
)
def test_garbled_file_is_an_error(tmp_path, text, count, message):
    (tmp_path / "run.ac").write_text(text)
    with pytest.raises(LoopError, match=message):
        read_ac(tmp_path / "run.ac", count)


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(LoopError, match="cannot read"):
        lc_break_loop_gain(tmp_path / "loop.ac")
