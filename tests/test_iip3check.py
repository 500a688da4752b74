import math
from pathlib import Path

import numpy as np
import pytest

from kusp import iip3check

ROOT = Path(__file__).resolve().parent.parent


def test_intercept_by_hand():
    # a1 10 mS, a3 -0.1 A/V^3: A^2 = 4/3 * 0.1, a side A/2 = 0.1826 V, 0.0333 / 200 ohm = 0.167 mW
    assert iip3check.iip3_from(10e-3, -0.1) == pytest.approx(10 * math.log10(4 / 3 * 0.1 / 4 / 200 / 1e-3), abs=1e-9)
    assert iip3check.iip3_from(10e-3, -0.1) == pytest.approx(-7.78, abs=0.01)


def test_planted_factor_of_two_in_a3_fails_the_window():
    right = iip3check.iip3_from(10e-3, -0.1)
    planted = iip3check.iip3_from(10e-3, -0.2)
    assert right - planted == pytest.approx(10 * math.log10(2))
    with pytest.raises(iip3check.CheckError, match="outside 2 dB"):
        iip3check.compare(planted, right)


@pytest.mark.parametrize("offset, passes", [(1.99, True), (-1.99, True), (2.01, False), (-2.01, False)])
def test_just_inside_and_past_the_window(offset, passes):
    if passes:
        assert iip3check.compare(5.0, 5.0 + offset) == pytest.approx(offset)
    else:
        with pytest.raises(iip3check.CheckError):
            iip3check.compare(5.0, 5.0 + offset)


def test_the_fit_recovers_a_known_cubic():
    x = np.linspace(-0.1, 0.1, 101)
    current = 1e-4 + 10e-3 * x + 2e-3 * x**2 - 0.1 * x**3
    assert iip3check.fitted_iip3_dbm(x, current) == pytest.approx(iip3check.iip3_from(10e-3, -0.1), abs=1e-6)


@pytest.mark.parametrize("upper, lower", [(1.0, -2.0), (-2.0, 1.0)])
def test_worse_level_in_both_orders(upper, lower):
    assert iip3check.worse(upper, lower) == -2.0


@pytest.mark.parametrize("x, current", [([0.0, 0.1], [0.0, 1e-3]), (np.linspace(-0.1, 0.1, 21), [float("nan")] * 21)])
def test_a_garbled_transfer_fails(x, current):
    with pytest.raises(iip3check.CheckError):
        iip3check.fitted_iip3_dbm(x, current)


def test_a_missing_divider_fails():
    with pytest.raises(iip3check.CheckError, match="no divider_weak"):
        iip3check.values("divider_strong = 0.75\n", ("divider_strong", "divider_weak"))


def test_fit_against_the_bench_at_tt(tmp_path):
    rows = iip3check.run(ROOT, tmp_path)
    for row in rows:
        iip3check.compare(row["fit"], row["bench"])
