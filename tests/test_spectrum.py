import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parent.parent / "benches" / "spectrum.py"

_spec = importlib.util.spec_from_file_location("spectrum", SCRIPT)
spectrum = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(spectrum)

# TWO-TONE SIGNAL

START = 0.1e-6
STOP = 1.1e-6
TONES = {"lo": 2.410e9, "hi": 2.411e9, "im3_low": 2.409e9, "im3_high": 2.412e9}
LEVELS_DBC = {"lo": 0.0, "hi": -1.94, "im3_low": -62.0, "im3_high": -78.0}
REFERENCE = 0.1
AMPLITUDES = {name: REFERENCE * 10 ** (level / 20) for name, level in LEVELS_DBC.items()}
OFFSET = 0.01


def two_tone(time):
    phases = np.random.default_rng(11).uniform(0, 2 * np.pi, len(TONES))
    wave = np.full_like(time, OFFSET)
    for phase, (name, frequency) in zip(phases, TONES.items()):
        wave += AMPLITUDES[name] * np.cos(2 * np.pi * frequency * time + phase)
    return wave


def write_wave(path, time, values):
    # wrdata's own format, nine significant digits
    np.savetxt(path, np.column_stack((time, values)), fmt="% .8e")
    return path


def db_error(found, name):
    return 20 * math.log10(found[TONES[name]] / AMPLITUDES[name])


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spectrum")

    # simulator-like steps, 5 to 15 ps
    steps = np.random.default_rng(5).uniform(5e-12, 15e-12, 130_000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 1.2e-6]
    uneven = write_wave(folder / "uneven.txt", time, two_tone(time))

    time = np.arange(120_001) * 10e-12
    even = write_wave(folder / "even.txt", time, two_tone(time))
    return {"uneven": uneven, "even": even}


# READ-BACK


@pytest.mark.parametrize("grid, simulator_step", [("uneven", False), ("even", True)])
def test_two_tone_reads_back(waves, grid, simulator_step):
    time, values = spectrum.read_wave(waves[grid])
    _, uniform = spectrum.window_samples(time, values, TONES, START, STOP)
    assert uniform is simulator_step

    found = spectrum.amplitudes(time, values, TONES, START, STOP)
    for name in TONES:
        assert abs(db_error(found, name)) < 0.1, name


def test_spline_is_why_weak_products_read_back(waves):
    time, values = spectrum.read_wave(waves["uneven"])
    samples, uniform = spectrum.window_samples(time, values, TONES, START, STOP)
    assert not uniform
    grid = START + np.arange(len(samples)) * ((STOP - START) / len(samples))
    assert np.max(np.abs(samples - two_tone(grid))) < 2e-5
    by_spline = spectrum.read_bins(samples, TONES, START, STOP)
    by_line = spectrum.read_bins(np.interp(grid, time, values), TONES, START, STOP)

    weakest = TONES["im3_high"]
    spline_error = abs(by_spline[weakest] - AMPLITUDES["im3_high"])
    line_error = abs(by_line[weakest] - AMPLITUDES["im3_high"])
    assert abs(db_error(by_line, "im3_high")) > 0.1
    assert spline_error * 10 <= line_error


def test_command_line_prints_tones_and_dbc(waves, capsys):
    argv = [str(waves["uneven"]), "--start", str(START), "--stop", str(STOP), "--db", "lo"]
    for name, frequency in TONES.items():
        argv += ["--tone", f"{name}={frequency}"]
    assert spectrum.main(argv) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(TONES) | {"hi_dbc", "im3_low_dbc", "im3_high_dbc"}
    assert float(printed["lo"]) == pytest.approx(AMPLITUDES["lo"], rel=0.01)
    for name in ("hi", "im3_low", "im3_high"):
        assert float(printed[f"{name}_dbc"]) == pytest.approx(LEVELS_DBC[name], abs=0.1)


# WINDOW AND RATE


def test_incoherent_window_fails():
    with pytest.raises(spectrum.SpectrumError, match=r"tone lo .* 0\.205 of a period"):
        spectrum.coherent(TONES, START, START + 1.0005e-6)
    with pytest.raises(spectrum.SpectrumError, match="beat"):
        spectrum.coherent({"beat": 1e6}, 0.0, 1.0005e-6)
    spectrum.coherent({"beat": 1e6}, START, STOP)


def test_tone_above_nyquist_fails(waves):
    time = np.arange(12_001) * 100e-12
    values = np.cos(2 * np.pi * 1e9 * time)
    with pytest.raises(spectrum.SpectrumError, match="Nyquist rate of the sampling"):
        spectrum.amplitudes(time, values, {"image": 6e9}, START, STOP)
    assert spectrum.amplitudes(time, values, {"tone": 1e9}, START, STOP)[1e9] == pytest.approx(1.0)

    time, values = spectrum.read_wave(waves["uneven"])
    with pytest.raises(spectrum.SpectrumError, match="Nyquist rate of the data"):
        spectrum.amplitudes(time, values, {"image": 60e9}, START, STOP)


# LARGEST SPUR


def test_largest_ignores_order():
    spurs = [("im3_high", 2e-5), ("im3_low", 3e-5)]
    assert spectrum.largest(dict(spurs)) == spectrum.largest(dict(reversed(spurs))) == ("im3_low", 3e-5)

    tie = [("im3_low", 2e-5), ("im3_high", 2e-5)]
    assert spectrum.largest(dict(tie)) == spectrum.largest(dict(reversed(tie))) == ("im3_high", 2e-5)


# BAD INPUT


def short_sine(path):
    time = np.arange(201) * 1e-9
    return write_wave(path, time, 0.25 * np.sin(2 * np.pi * 10e6 * time))


def missing(path):
    return path


def empty(path):
    path.write_text("")
    return path


def garbled(path):
    lines = short_sine(path).read_text().splitlines()
    lines[50] = lines[50].split()[0] + " 1.2e-0x"
    path.write_text("\n".join(lines) + "\n")
    return path


def backwards(path):
    lines = short_sine(path).read_text().splitlines()
    lines[80], lines[81] = lines[81], lines[80]
    path.write_text("\n".join(lines) + "\n")
    return path


def few_points(path):
    lines = short_sine(path).read_text().splitlines()
    path.write_text("\n".join(lines[:15]) + "\n")
    return path


@pytest.mark.parametrize(
    "make, window, message",
    [
        (missing, (0.0, 1e-7), "cannot read"),
        (empty, (0.0, 1e-7), "empty"),
        (garbled, (0.0, 1e-7), "line 51: not a number"),
        (backwards, (0.0, 1e-7), "does not increase"),
        (few_points, (0.0, 1e-7), "fewer than 16"),
        (short_sine, (1e-7, 3e-7), "outside the data"),
    ],
    ids=["missing", "empty", "garbled", "backwards", "few_points", "outside"],
)
def test_bad_input_fails_without_a_number(tmp_path, capsys, make, window, message):
    path = make(tmp_path / "wave.txt")
    start, stop = window
    with pytest.raises(spectrum.SpectrumError, match=message):
        time, values = spectrum.read_wave(path)
        spectrum.amplitudes(time, values, {"fundamental": 10e6}, start, stop)

    code = spectrum.main([str(path), "--start", str(start), "--stop", str(stop), "--tone", "fundamental=10e6"])
    printed = capsys.readouterr()
    assert code == 2
    assert "=" not in printed.out
    assert printed.err.startswith("spectrum: ")


def test_vector_names_header_is_read(tmp_path):
    plain = short_sine(tmp_path / "plain.txt")
    named = tmp_path / "named.txt"
    named.write_text(" time             v(a)\n" + plain.read_text())
    for read, expected in zip(spectrum.read_wave(named), spectrum.read_wave(plain)):
        np.testing.assert_array_equal(read, expected)


# SECOND METHOD

DECK = """spectrum check, one sine into a resistor
V1 a 0 sin(0 0.25 10e6)
R1 a 0 1k
.tran 0.1n 0.1u 0 0.5n
.control
set num_threads=1
run
fourier 10e6 v(a)
wrdata sine.txt v(a)
.endc
.end
"""


def test_spectrum_agrees_with_ngspice_fourier(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "sine.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "-n", "sine.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    harmonics = run.stdout.split("Fourier analysis for v(a)")[1].splitlines()
    fundamental = next(line.split() for line in harmonics if line.split()[:1] == ["1"])
    by_fourier = float(fundamental[2])

    measured = subprocess.run(
        [sys.executable, str(SCRIPT), "sine.txt", "--start", "0", "--stop", "1e-7", "--tone", "fundamental=10e6"],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert measured.returncode == 0, measured.stderr
    name, value = measured.stdout.strip().split(" = ")
    assert name == "fundamental"
    by_spectrum = float(value)

    assert by_spectrum == pytest.approx(by_fourier, rel=0.01)
    assert by_fourier == pytest.approx(0.25, rel=0.01)
