import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kusp.cli import main
from kusp.sim import SimError, corner_of, figures_of, simulate, table


def test_unknown_bench(capsys):
    assert main(["sim", "gm_ds", "--bench", "nobench", "--corners", "mos_tt"]) == 1
    assert "unknown bench 'nobench'" in capsys.readouterr().err


def test_unknown_corner(capsys):
    assert main(["sim", "gm_ds", "--bench", "gm_twotone", "--corners", "mos_nokit"]) == 1
    assert "unknown corner 'mos_nokit'" in capsys.readouterr().err


def test_missing_cell(capsys):
    assert main(["sim", "nocell", "--bench", "gm_twotone", "--corners", "mos_tt"]) == 1
    assert "no cell 'nocell'" in capsys.readouterr().err


def test_bad_param(capsys):
    assert main(["sim", "gm_ds", "--bench", "gm_twotone", "--param", "mw_on"]) == 2


def test_corner_conditions():
    limits = {"corner": [{"name": "ss_hot", "process": "ss", "vdd": 1.14, "temp": 85, "res": "wcs", "cap": "wcs"}]}
    assert corner_of("mos_ss", limits)["temp"] == 85
    assert corner_of("mos_sf", limits)["temp"] == 27
    with pytest.raises(SimError):
        corner_of("mos_nokit", limits)


def test_crossing_corner():
    limits = {"corner": [{"name": "ss_hot", "process": "ss", "vdd": 1.14, "temp": 85, "res": "wcs", "cap": "wcs"}]}
    cold = corner_of("mos_ss:-40:1.14", limits)
    assert (cold["temp"], cold["vdd"], cold["res"], cold["section"]) == (-40.0, 1.14, "wcs", "mos_ss")
    assert corner_of("mos_ss", limits)["temp"] == 85
    for name in ("mos_ss:cold:1.14", "mos_ss:-40", "mos_nokit:-40:1.14"):
        with pytest.raises(SimError, match="corner"):
            corner_of(name, limits)


def test_figures_parse_only_numbers():
    found = figures_of("tail_ma = 0.99\nnote = text\niip3_dbm = -1.5e+00\n  x=  3\n")
    assert found == {"tail_ma": 0.99, "iip3_dbm": -1.5, "x": 3.0}


def test_a_figure_printed_twice_keeps_both_values_in_order():
    found = figures_of("iip3_dbm = -0.5\niip3_dbm = -1.8\niip3_dbm = 0.2\ngain_db = 7\n")
    assert found == {"iip3_dbm": [-0.5, -1.8, 0.2], "gain_db": 7.0}
    assert "-0.5 / -1.8 / 0.2" in table({"mos_tt": found})


def test_failed_run_is_an_error(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "views").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "mixer.limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    (tmp_path / "views" / "cell.spice").write_text(".subckt cell a\nR1 a 0 1k\n.ends cell\n")
    (tmp_path / "benches" / "broken.sp").write_text("broken\nX1 a cell\nQ9 nothing here\n.end\n")
    with pytest.raises(SimError):
        simulate("cell", "broken", ["mos_tt"], root=tmp_path)


# WHERE KUSP IS TYPED
ROOT = Path(__file__).resolve().parent.parent


def kusp_in(folder, *words):
    return subprocess.run([sys.executable, "-m", "kusp.cli", *words], cwd=folder, capture_output=True, text=True)


def test_sim_from_a_sub_folder():
    done = kusp_in(ROOT / "tests" / "cases", "sim", "gm_ds", "--bench", "nobench", "--corners", "mos_tt")
    assert done.returncode == 1
    assert "unknown bench 'nobench'" in done.stderr
    assert "Traceback" not in done.stderr


def test_outside_the_project(tmp_path):
    done = kusp_in(tmp_path, "sim", "gm_ds", "--bench", "gm_twotone")
    assert done.returncode == 2
    assert done.stderr.strip().splitlines() == [f"kusp: {tmp_path.resolve()} is not inside a kusp project (no folder above it holds pyproject.toml, signoff/ and benches/)"]
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize(
    "words, folder",
    [
        (["gm_ds", "--bench", "nobench"], "gm_ds/nobench"),
        (["nocell", "--bench", "gm_twotone"], "nocell"),
        (["gm_ds", "--bench", "gm_twotone", "--corners", "mos_tt,mos_nokit"], "gm_ds/gm_twotone/default/mos_tt"),
    ],
    ids=["bench", "cell", "corner"],
)
def test_refused_run_writes_no_folder(words, folder):
    run_folder = ROOT / "build" / "sim" / folder
    if run_folder.exists():
        shutil.rmtree(run_folder)
    assert main(["sim", *words]) == 1
    assert not run_folder.exists()
