import math
import os
import sys

import pytest

from kusp import mc
from kusp.sim import SimError, corner_of, header

LIMITS = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
# A command bench whose run fails at every even seed and prints its seed otherwise.
BENCH = """import os, sys
seed = int(os.environ["SIGNOFF_SEED"])
if seed % 2 == 0:
    sys.exit("planted failure at an even seed")
print(f"x_mv = {seed}")
"""


def project(tmp_path):
    for folder in ("benches", "views", "signoff"):
        (tmp_path / folder).mkdir()
    (tmp_path / "signoff" / "mixer.limits.toml").write_text(LIMITS)
    (tmp_path / "views" / "cell.spice").write_text(".subckt cell a\nR1 a 0 1k\n.ends cell\n")
    (tmp_path / "benches" / "seeded.py").write_text(BENCH)
    return tmp_path


def test_statistics_by_hand():
    # 1, 2, 3, 4: mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5 over n - 1 = 3
    found = mc.statistics([1.0, 2.0, 3.0, 4.0])
    assert found["mean"] == pytest.approx(2.5)
    assert found["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert found["three_sigma"] == pytest.approx(3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_statistics_refuse_too_few_or_garbled(values):
    with pytest.raises(mc.McError):
        mc.statistics(values)


@pytest.mark.parametrize("first, second, expected", [(6.0, 9.0, "mos_ss"), (9.0, 6.0, "mos_tt")])
def test_worst_corner_in_both_orders(first, second, expected):
    summary = {"mos_tt": {"three_sigma": first}, "mos_ss": {"three_sigma": second}}
    assert mc.worst(summary) == expected


def test_a_failed_run_is_void_and_counted_never_a_zero(tmp_path):
    root = project(tmp_path)
    found = mc.run("cell", "seeded", ["mos_tt"], 4, 7, root=root, workers=2)
    rows = found["mos_tt"]
    assert [seed for seed, _, _ in rows] == [7, 8, 9, 10]
    assert [figures is None for _, figures, _ in rows] == [False, True, False, True]
    assert "planted failure" in rows[1][2]
    summary = mc.summarise(found, "x_mv")
    assert summary["mos_tt"]["n"] == 2 and summary["mos_tt"]["void"] == 2
    assert summary["mos_tt"]["mean"] == pytest.approx(8.0)  # seeds 7 and 9, no zero among them
    assert "seed    8  void" in mc.report(found, "x_mv", summary)


def test_every_run_failing_gives_no_statistics(tmp_path):
    root = project(tmp_path)
    found = mc.run("cell", "seeded", ["mos_tt"], 2, 8, root=root, workers=2)  # seeds 8 and 9
    with pytest.raises(mc.McError, match="1 run"):
        mc.summarise(found, "x_mv")


def test_a_wrong_corner_and_a_missing_bench_are_refused(tmp_path):
    root = project(tmp_path)
    with pytest.raises(SimError, match="unknown corner 'mos_nokit'"):
        mc.run("cell", "seeded", ["mos_nokit"], 2, 1, root=root)
    with pytest.raises(SimError, match="unknown bench 'nothere'"):
        mc.run("cell", "nothere", ["mos_tt"], 2, 1, root=root)
    assert not (root / "build").exists()


@pytest.mark.parametrize("runs, seed", [(1, 7), (40, 0), (40, -3)])
def test_runs_and_seeds_are_checked(runs, seed):
    with pytest.raises(mc.McError):
        mc.seeds(seed, runs)


def test_a_seeded_header_takes_the_kit_mismatch_sections():
    corner = dict(corner_of("mos_ss", {"corner": [{"name": "ss_hot", "process": "ss", "vdd": 1.14, "temp": 85, "res": "wcs", "cap": "wcs"}]}))
    lines = header(corner, seed=12)
    assert lines[:4] == [".lib cornerMOSlv.lib mos_ss_mismatch", ".lib cornerRES.lib res_wcs_mismatch", ".lib cornerCAP.lib cap_wcs_mismatch", ".option seed=12"]
    assert header(corner)[0] == ".lib cornerMOSlv.lib mos_ss"
