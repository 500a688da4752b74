#!/usr/bin/env python3
import argparse
import math
import sys
from collections.abc import Mapping

import numpy as np

PERIOD_TOLERANCE = 1e-9
MINIMUM_POINTS = 16
SAMPLES_PER_PERIOD = 8
SPLINE_MARGIN = 8

# wrdata prints nine significant digits, so a grid the simulator stepped exactly
# still reads back a few parts in 1e9 of the time off its ideal points.
GRID_TOLERANCE_STEP = 1e-3
GRID_TOLERANCE_TIME = 1e-8


class SpectrumError(Exception):
    pass


# READING


def read_wave(path):
    """Time and value of the first vector of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror or error}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise SpectrumError(f"{path} is empty")

    # header of set wr_vecnames
    if not any(_is_number(token) for token in rows[0][1]):
        rows = rows[1:]

    time = []
    values = []
    for number, tokens in rows:
        if len(tokens) < 2:
            raise SpectrumError(f"{path}, line {number}: expected time and value, found {len(tokens)} column")
        try:
            instant, value = float(tokens[0]), float(tokens[1])
        except ValueError:
            raise SpectrumError(f"{path}, line {number}: not a number in {' '.join(tokens[:2])!r}") from None
        if not (math.isfinite(instant) and math.isfinite(value)):
            raise SpectrumError(f"{path}, line {number}: not a finite number in {' '.join(tokens[:2])!r}")
        time.append(instant)
        values.append(value)

    if len(time) < MINIMUM_POINTS:
        raise SpectrumError(f"{path} holds {len(time)} points, fewer than {MINIMUM_POINTS}")

    time = np.array(time)
    values = np.array(values)
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        index = backwards[0] + 1
        raise SpectrumError(f"{path}: time does not increase at point {index + 1} ({time[index]:.9g} s after {time[index - 1]:.9g} s)")
    return time, values


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# COHERENCE


def named(tones):
    """Tones as (name, frequency) pairs, from a mapping of names or a list of frequencies."""
    if isinstance(tones, Mapping):
        pairs = [(str(name), float(frequency)) for name, frequency in tones.items()]
    else:
        pairs = [(f"{float(frequency):.12g} Hz", float(frequency)) for frequency in tones]
    if not pairs:
        raise SpectrumError("no tone given")
    for name, frequency in pairs:
        if not (math.isfinite(frequency) and frequency >= 0):
            raise SpectrumError(f"tone {name}: frequency {frequency:g} Hz is not a frequency")
    return pairs


def coherent(tones, start, stop):
    """Periods of each tone in [start, stop), as name -> integer; fails unless every count is whole."""
    window = stop - start
    if not window > 0:
        raise SpectrumError(f"window from {start:g} s to {stop:g} s is empty")

    periods = {}
    for name, frequency in named(tones):
        count = window * frequency
        miss = count - round(count)
        if abs(miss) > PERIOD_TOLERANCE:
            raise SpectrumError(
                f"tone {name} at {frequency:g} Hz: window of {window:.9g} s holds {count:.9g} periods, "
                f"{abs(miss):.3g} of a period off a whole number"
            )
        periods[name] = int(round(count))
    return periods


# SAMPLING


def window_samples(time, values, tones, start, stop):
    """Uniform samples over [start, stop), and whether they are the simulator's own."""
    pairs = named(tones)
    periods = coherent(dict(pairs), start, stop)
    window = stop - start

    step = float(np.median(np.diff(time)))
    slack = GRID_TOLERANCE_STEP * step
    if start < time[0] - slack or stop > time[-1] + slack:
        raise SpectrumError(
            f"window from {start:.9g} s to {stop:.9g} s lies outside the data, which runs from {time[0]:.9g} s to {time[-1]:.9g} s"
        )

    first = int(np.searchsorted(time, start - slack))
    last = int(np.searchsorted(time, stop - slack))
    inside = last - first
    if inside < MINIMUM_POINTS:
        raise SpectrumError(f"window from {start:.9g} s to {stop:.9g} s holds {inside} points, fewer than {MINIMUM_POINTS}")

    samples = _simulator_grid(time, values, first, inside, start, window)
    if samples is not None:
        return samples, True

    # data Nyquist
    for name, frequency in pairs:
        if 2 * periods[name] >= inside:
            raise SpectrumError(
                f"tone {name} at {frequency:g} Hz is above the Nyquist rate of the data, "
                f"{inside / (2 * window):.6g} Hz for {inside} points in the window"
            )

    count = 1 << (max(inside, SAMPLES_PER_PERIOD * max(periods.values()), 1) - 1).bit_length()
    grid = start + np.arange(count) * (window / count)
    low = max(first - SPLINE_MARGIN, 0)
    high = min(last + SPLINE_MARGIN, len(time))
    return spline(time[low:high], values[low:high], grid), False


def _simulator_grid(time, values, first, inside, start, window):
    """The data's own points when they already lie on a uniform grid that tiles the window."""
    span = time[first:first + inside]
    step = window / inside
    ideal = start + np.arange(inside) * step
    tolerance = GRID_TOLERANCE_STEP * step + GRID_TOLERANCE_TIME * np.abs(ideal)
    if np.all(np.abs(span - ideal) <= tolerance):
        return values[first:first + inside]
    return None


def spline(time, values, points):
    """Natural cubic spline through (time, values), evaluated at points."""
    count = len(time)
    if count < 3:
        raise SpectrumError(f"a spline needs three points, found {count}")
    step = np.diff(time)
    slope = np.diff(values) / step

    # tridiagonal system
    lower = step[:-1].tolist()
    diagonal = (2 * (step[:-1] + step[1:])).tolist()
    upper = step[1:].tolist()
    right = (6 * np.diff(slope)).tolist()

    # Thomas algorithm
    size = count - 2
    factor = [0.0] * size
    solution = [0.0] * size
    factor[0] = upper[0] / diagonal[0]
    solution[0] = right[0] / diagonal[0]
    for index in range(1, size):
        pivot = diagonal[index] - lower[index] * factor[index - 1]
        factor[index] = upper[index] / pivot
        solution[index] = (right[index] - lower[index] * solution[index - 1]) / pivot
    for index in range(size - 2, -1, -1):
        solution[index] -= factor[index] * solution[index + 1]
    curvature = np.concatenate(([0.0], solution, [0.0]))

    # evaluation
    segment = np.clip(np.searchsorted(time, points, side="right") - 1, 0, count - 2)
    offset = points - time[segment]
    width = step[segment]
    left = curvature[segment]
    right_end = curvature[segment + 1]
    return (
        values[segment]
        + offset * (slope[segment] - width * (2 * left + right_end) / 6)
        + offset**2 * left / 2
        + offset**3 * (right_end - left) / (6 * width)
    )


# AMPLITUDES


def read_bins(samples, tones, start, stop):
    """Peak amplitude at each tone from uniform samples that tile [start, stop)."""
    pairs = named(tones)
    periods = coherent(dict(pairs), start, stop)
    count = len(samples)
    for name, frequency in pairs:
        if 2 * periods[name] >= count:
            raise SpectrumError(
                f"tone {name} at {frequency:g} Hz is above the Nyquist rate of the sampling, "
                f"{count / (2 * (stop - start)):.6g} Hz for {count} samples in the window"
            )

    spectrum = np.fft.rfft(samples) / count
    found = {}
    for name, frequency in pairs:
        index = periods[name]
        found[frequency] = float(spectrum[0].real) if index == 0 else float(2 * abs(spectrum[index]))
    return found


def amplitudes(time, values, tones, start, stop):
    """Tone frequency -> peak amplitude over [start, stop); DC gives the mean."""
    samples, _ = window_samples(time, values, tones, start, stop)
    return read_bins(samples, tones, start, stop)


def largest(amplitudes_by_name):
    """The largest named amplitude; a tie goes to the first name in sorted order."""
    if not amplitudes_by_name:
        raise SpectrumError("no amplitude to compare")
    return max(sorted(amplitudes_by_name.items()), key=lambda item: item[1])


# COMMAND LINE


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SpectrumError(message)


def _tone(text):
    name, _, frequency = text.partition("=")
    if not name or not frequency:
        raise SpectrumError(f"tone {text!r} is not NAME=FREQ")
    try:
        return name, float(frequency)
    except ValueError:
        raise SpectrumError(f"tone {name}: {frequency!r} is not a frequency in Hz") from None


def _measure(argv):
    parser = _Parser(prog="spectrum.py", description="tone amplitudes of an ngspice wrdata waveform, coherent FFT")
    parser.add_argument("file", help="wrdata file: time, value")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    parser.add_argument("--tone", action="append", required=True, metavar="NAME=FREQ", help="named tone in Hz, repeatable")
    parser.add_argument("--db", metavar="REF_NAME", help="also print each tone in dB relative to this tone")
    args = parser.parse_args(argv)

    tones = {}
    for text in args.tone:
        name, frequency = _tone(text)
        if name in tones:
            raise SpectrumError(f"tone {name} is given twice")
        tones[name] = frequency
    if args.db is not None and args.db not in tones:
        raise SpectrumError(f"reference tone {args.db} is not among the tones")

    time, values = read_wave(args.file)
    by_frequency = amplitudes(time, values, tones, args.start, args.stop)
    found = {name: by_frequency[frequency] for name, frequency in tones.items()}

    lines = [f"{name} = {value:.9g}" for name, value in found.items()]
    if args.db is not None:
        reference = abs(found[args.db])
        if reference == 0:
            raise SpectrumError(f"reference tone {args.db} has zero amplitude")
        for name, value in found.items():
            if name == args.db:
                continue
            if value == 0:
                raise SpectrumError(f"tone {name} has zero amplitude, no level in dB")
            lines.append(f"{name}_dbc = {20 * math.log10(abs(value) / reference):.6f}")
    return lines


def main(argv):
    # Nothing is printed until every figure is in hand, so a failure prints no number.
    try:
        lines = _measure(argv)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
