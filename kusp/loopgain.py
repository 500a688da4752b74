import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# A negative-feedback loop starts near 0 degrees, or near -90 with an integrator and a pole
# below the sweep; an inverted T starts near 180.
LOW_PHASE_LIMIT_DEG = 135
MINIMUM_POINTS = 2


class LoopError(ValueError):
    """A loop gain that cannot be measured: unreadable data, a NaN, or no unity crossing."""


@dataclass(frozen=True)
class Margins:
    dc_gain_db: float
    unity_hz: float
    pm_deg: float


# READING


def read_ac(path, count):
    """Frequency and `count` complex vectors of an ngspice wrdata file written after an AC run.

    wrdata writes each complex vector as two columns, real then imaginary part, each vector
    after its own copy of the frequency column, or all after one frequency column when
    `set wr_singlescale` is on. A header line of `set wr_vecnames` is skipped.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LoopError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if rows and not any(_is_number(token) for token in rows[0][1]):
        rows = rows[1:]
    if len(rows) < MINIMUM_POINTS:
        raise LoopError(f"{path} holds {len(rows)} points, fewer than {MINIMUM_POINTS}")

    width = len(rows[0][1])
    table = []
    for number, tokens in rows:
        if len(tokens) != width:
            raise LoopError(f"{path}, line {number}: {len(tokens)} columns where the first line has {width}")
        try:
            table.append([float(token) for token in tokens])
        except ValueError:
            raise LoopError(f"{path}, line {number}: not a number in {' '.join(tokens)!r}") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        number = rows[int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])][0]
        raise LoopError(f"{path}, line {number}: not a finite number")

    # column layout
    frequency = table[:, 0]
    if width == 3 * count and np.array_equal(table[:, ::3], np.repeat(frequency[:, None], count, axis=1)):
        starts = [3 * index + 1 for index in range(count)]
    elif width == 1 + 2 * count:
        starts = [2 * index + 1 for index in range(count)]
    else:
        raise LoopError(f"{path}: {width} columns do not hold {count} complex vectors of an AC run")

    _check_frequency(frequency, path)
    return frequency, [table[:, start] + 1j * table[:, start + 1] for start in starts]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _check_frequency(frequency, source):
    if np.any(frequency <= 0):
        raise LoopError(f"{source}: frequency is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{source}: frequency does not increase")


# LOOP PROBE


def probe_loop_gain(tv_x, tv_y, ti_fwd, iac=1.0):
    """Loop gain T from the two runs of the loop probe, Middlebrook's double injection.

    The loop is broken between the driver side x and the load side y by
        VPROBE y x DC 0 AC {vac}
        IPROBE 0 x DC 0 AC {iac}
    Run 1 has vac=1, iac=0 and gives tv_x = v(x), tv_y = v(y). Run 2 has vac=0, iac=iac and
    gives ti_fwd, the current from x through VPROBE into y. ngspice's i(VPROBE) is the current
    into the + node y, so ti_fwd = -i(VPROBE).

    T is the gain once around the loop with the inversion of negative feedback taken out: a
    negative-feedback loop has T positive at DC, and it is stable with margin while T's phase
    stays above -180 degrees at unity.
    """
    tv_x, tv_y, ti_fwd = (np.asarray(vector, dtype=complex) for vector in (tv_x, tv_y, ti_fwd))
    if not tv_x.shape == tv_y.shape == ti_fwd.shape:
        raise LoopError(f"probe vectors of unequal length {tv_x.size}, {tv_y.size} and {ti_fwd.size}")

    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_gain = -tv_x / tv_y
        current_gain = -(ti_fwd - iac) / ti_fwd
        loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    if not np.all(np.isfinite(loop)):
        index = int(np.flatnonzero(~np.isfinite(loop))[0])
        raise LoopError(f"loop gain is not finite at point {index + 1} of the probe runs")
    return loop


def probe_run_loop_gain(voltage_file, current_file, iac=1.0):
    """Frequency and T of the probe from the wrdata files of its two runs.

    The deck writes `wrdata voltage_file v(x) v(y)` after run 1 and
    `wrdata current_file i(VPROBE)` after run 2.
    """
    frequency, (tv_x, tv_y) = read_ac(voltage_file, 2)
    current_frequency, (ti_probe,) = read_ac(current_file, 1)
    if not np.allclose(frequency, current_frequency, rtol=1e-6, atol=0):
        raise LoopError(f"{voltage_file} and {current_file} are not on the same frequencies")
    return frequency, probe_loop_gain(tv_x, tv_y, -ti_probe, iac)


# LC BREAK


def lc_break_loop_gain(path):
    """Frequency and T of a loop broken by an inductor, from `wrdata path v(x) v(y)`.

    An inductor of about 1e9 H from x to y closes the loop for DC only, and a 1 V AC source
    drives y through a large capacitor; T = -v(x)/v(y), with the sign of probe_loop_gain.
    At AC the inductor is open, so the driver at x sees no load unless the deck hangs a copy
    of the load of y on x, AC-coupled so the operating point stays put.

    Keep the capacitors near 1 F: at 1e9 F ngspice's AC solution is off by orders of magnitude
    at some frequencies, and margins() cannot tell that from a real loop.
    """
    frequency, (tv_x, tv_y) = read_ac(path, 2)
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = -tv_x / tv_y
    if not np.all(np.isfinite(loop)):
        index = int(np.flatnonzero(~np.isfinite(loop))[0])
        raise LoopError(f"{path}: loop gain is not finite at point {index + 1}")
    return frequency, loop


# MARGINS


def margins(frequency, loop):
    """DC gain, unity-gain frequency and phase margin of the loop gain T of probe_loop_gain.

    DC gain is |T| at the lowest frequency. Unity is the first frequency where |T| falls
    through 1, interpolated in log frequency, and the phase margin is 180 degrees plus the
    phase of T there, unwrapped from the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape:
        raise LoopError(f"{frequency.size} frequencies for {loop.size} loop gains")
    if frequency.size < MINIMUM_POINTS:
        raise LoopError(f"{frequency.size} points, fewer than {MINIMUM_POINTS}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("frequency or loop gain holds a NaN or an infinity")
    if np.any(loop == 0):
        raise LoopError("loop gain is zero at some frequency")

    order = np.argsort(frequency, kind="stable")
    frequency, loop = frequency[order], loop[order]
    _check_frequency(frequency, "margins")

    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > LOW_PHASE_LIMIT_DEG:
        raise LoopError(
            f"phase of T is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz; a negative-feedback loop "
            "starts near 0 (inverted probe or positive feedback?)"
        )

    # first fall through unity
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not falls.size:
        raise LoopError(
            f"|T| never falls through 1 between {frequency[0]:.4g} Hz and {frequency[-1]:.4g} Hz "
            f"(from {magnitude[0]:.4g} to {magnitude[-1]:.4g})"
        )
    index = falls[0]

    log_frequency = np.log10(frequency[index : index + 2])
    log_magnitude = np.log10(magnitude[index : index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    unity = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    unity_phase = phase[index] + fraction * (phase[index + 1] - phase[index])

    return Margins(
        dc_gain_db=20 * math.log10(magnitude[0]),
        unity_hz=float(unity),
        pm_deg=float(180 + unity_phase),
    )
