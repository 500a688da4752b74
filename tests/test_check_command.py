import os
import stat
from pathlib import Path

import pytest

import kusp
from kusp.check import CheckError
from kusp.check.run import check, own_checks


def project(tmp_path, kit, cells=("case",), layout="build/{cell}.gds", waivers=""):
    (tmp_path / "signoff").mkdir()
    listed = ", ".join(f'"{cell}"' for cell in cells)
    (tmp_path / "signoff" / "case.toml").write_text(f'[library]\ncells = [{listed}]\nlayout = "{layout}"\n')
    if waivers:
        (tmp_path / "signoff" / "case.own.toml").write_text(waivers)
    return tmp_path


def built(tmp_path, kit, name="case", dummies=1):
    pair = kusp.prims.diff_pair(dummies=dummies, kit=kit)
    ring = kusp.prims.guard_ring(pair, name=name)
    ring.write(tmp_path / "build")


def fake_signoff(tmp_path, monkeypatch, verdict, code):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\necho \"signoff $*\"\necho \"{verdict}\"\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_unknown_configuration(tmp_path, capsys):
    assert check("nokit", root=tmp_path) == 1
    assert "no configuration nokit" in capsys.readouterr().out


def test_missing_build(tmp_path, kit, capsys):
    project(tmp_path, kit)
    assert check("case", root=tmp_path) == 1
    out = capsys.readouterr().out
    assert "no GDS file" in out and "signoff not run" in out


def test_missing_top_cell(tmp_path, kit, capsys):
    project(tmp_path, kit)
    built(tmp_path, kit, name="other")
    (tmp_path / "build" / "other.gds").rename(tmp_path / "build" / "case.gds")
    assert check("case", root=tmp_path) == 1
    assert "no cell named case" in capsys.readouterr().out


def test_failed_own_check_stops_before_signoff(tmp_path, kit, monkeypatch, capsys):
    project(tmp_path, kit)
    built(tmp_path, kit, dummies=0)
    fake_signoff(tmp_path, monkeypatch, "SIGNOFF PASS case", 0)
    assert check("case", root=tmp_path) == 1
    out = capsys.readouterr().out
    assert "dummies: FAIL" in out and "signoff not run" in out
    assert "SIGNOFF" not in out


@pytest.mark.parametrize("verdict, code", [("SIGNOFF PASS case: 6 passed", 0), ("SIGNOFF FAIL case (not signed off)", 1), ("SIGNOFF OPEN case", 0)])
def test_signoff_verdict_and_code_pass_through(tmp_path, kit, monkeypatch, capfd, verdict, code):
    project(tmp_path, kit)
    built(tmp_path, kit)
    fake_signoff(tmp_path, monkeypatch, verdict, code)
    assert check("case", root=tmp_path) == code
    lines = capfd.readouterr().out.strip().splitlines()
    assert lines[-1] == verdict
    assert lines[-2] == "signoff run signoff/case.toml"


def test_waiver_applies_and_is_printed(tmp_path, kit, capsys):
    waiver = '[[waiver]]\ncheck = "dummies"\ncell = "case"\nreason = "drawn without dummies"\n'
    project(tmp_path, kit, waivers=waiver)
    built(tmp_path, kit, dummies=0)
    assert own_checks("case", tmp_path)
    assert "dummies: case waived, 2 finding(s): drawn without dummies" in capsys.readouterr().out


def test_stale_waiver_fails(tmp_path, kit, capsys):
    waiver = '[[waiver]]\ncheck = "dummies"\ncell = "gone"\nreason = "no such cell"\n'
    project(tmp_path, kit, waivers=waiver)
    built(tmp_path, kit)
    assert not own_checks("case", tmp_path)
    assert "waives no finding" in capsys.readouterr().out


def test_waiver_with_nothing_to_waive_fails(tmp_path, kit, capsys):
    waiver = '[[waiver]]\ncheck = "dummies"\ncell = "case"\nreason = "drawn without dummies"\n'
    project(tmp_path, kit, waivers=waiver)
    built(tmp_path, kit, dummies=1)
    assert not own_checks("case", tmp_path)
    assert "waiver: dummies on case waives no finding" in capsys.readouterr().out


def built_two(tmp_path, kit):
    """A top cell holding one pair drawn without dummies and one with them."""
    top = kusp.component.Component("case", kit)
    bare = kusp.prims.guard_ring(kusp.prims.diff_pair(dummies=0, kit=kit), name="bare")
    full = kusp.prims.guard_ring(kusp.prims.diff_pair(dummies=1, kit=kit), name="full")
    top.place(bare)
    top.place(full, 0.0, full.bbox().height() - full.bbox().bottom + bare.bbox().top + 2.0)
    top.add_instance("XBARE", bare, list(bare.ports))
    top.add_instance("XFULL", full, list(full.ports))
    top.ring = "each"
    top.write(tmp_path / "build")


def test_waiver_within_waives_that_cell_alone(tmp_path, kit, capsys):
    waiver = '[[waiver]]\ncheck = "dummies"\ncell = "case"\nwithin = ["bare"]\nreason = "drawn without dummies"\n'
    project(tmp_path, kit, waivers=waiver)
    built_two(tmp_path, kit)
    assert own_checks("case", tmp_path)
    assert "dummies: case waived in bare, 2 finding(s): drawn without dummies" in capsys.readouterr().out


def test_waiver_within_leaves_other_cells_findings(tmp_path, kit, capsys):
    waiver = '[[waiver]]\ncheck = "dummies"\ncell = "case"\nwithin = ["full"]\nreason = "names the wrong cell"\n'
    project(tmp_path, kit, waivers=waiver)
    built_two(tmp_path, kit)
    assert not own_checks("case", tmp_path)
    out = capsys.readouterr().out
    assert "dummies: bare at" in out and "waiver: dummies on case waives no finding" in out


@pytest.mark.parametrize(
    "waiver",
    [
        '[[waiver]]\ncheck = "dummies"\ncell = "case"\nwithin = "bare"\nreason = "x"\n',
        '[[waiver]]\ncheck = "dummies"\ncell = "case"\nwithin = []\nreason = "x"\n',
        '[[waiver]]\ncheck = "dummies"\ncell = "case"\nreason = ""\n',
        '[[waiver]]\ncheck = "spacing"\ncell = "case"\nreason = "x"\n',
        '[[waiver]]\ncheck = "dummies"\ncell = "case"\n',
    ],
)
def test_bad_waiver_is_an_error(tmp_path, kit, waiver):
    project(tmp_path, kit, waivers=waiver)
    built(tmp_path, kit)
    with pytest.raises(CheckError, match="waiver"):
        own_checks("case", tmp_path)


def test_not_laid_out_is_said(tmp_path, kit, capsys):
    project(tmp_path, kit, layout="")
    assert own_checks("case", tmp_path)
    assert "case: not laid out, so no own check ran on it" in capsys.readouterr().out


def test_configurations_of_the_project_name_their_waivers():
    root = Path(__file__).parent.parent / "signoff"
    assert (root / "prims.own.toml").is_file()
