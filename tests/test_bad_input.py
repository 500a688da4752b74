import os
from pathlib import Path

import pytest

import kusp
from kusp.kit import KitError, SizeError


@pytest.fixture(autouse=True)
def in_empty_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    yield
    assert os.listdir(tmp_path) == [], "a rejected call wrote files"


@pytest.mark.parametrize(
    "arguments, words",
    [
        (dict(pattern="ABBC"), "ABBC"),
        (dict(pattern="AABBB"), "AABBB"),
        (dict(nf=3, pattern="ABBA"), "nf=3"),
        (dict(nf=0), "nf 0"),
        (dict(nf=9), "nf 9"),
        (dict(w="0.1u", nf=1, pattern="AB"), "'0.1u'"),
        (dict(w="0.55u", nf=4), "0.55u"),
        (dict(w="0.305u", nf=1, pattern="AB"), "10 nm"),
        (dict(w="44u", nf=4), "44u"),
        (dict(l="0.1u"), "'0.1u'"),
        (dict(l="0.1325u"), "grid"),
        (dict(w="4q"), "'4q'"),
        (dict(w="4"), "'4'"),
        (dict(w=4), "4"),
        (dict(l="u"), "'u'"),
        (dict(dummies=-1), "dummies -1"),
        (dict(dummies=3), "dummies 3"),
        (dict(dummies=1.0), "dummies 1.0"),
        (dict(kind="npn"), "'npn'"),
        (dict(nets={"X": "Y"}), "X"),
    ],
)
def test_pair_rejects(kit, arguments, words):
    with pytest.raises((ValueError, SizeError)) as error:
        kusp.prims.diff_pair(kit=kit, **arguments)
    assert words in str(error.value)
    assert kit.layout.cells() == 0


def test_size_error_is_a_value_error():
    assert issubclass(SizeError, ValueError)


@pytest.mark.parametrize("kind", ["nwell", "PTAP", "", None])
def test_ring_rejects_kind(kit, kind):
    pair = kusp.prims.diff_pair(kit=kit)
    with pytest.raises(ValueError, match=repr(kind)):
        kusp.prims.guard_ring(pair, kind=kind)


def test_ring_rejects_wrong_kind_for_devices(kit):
    pair = kusp.prims.diff_pair(kind="pmos", kit=kit)
    with pytest.raises(ValueError, match="ptap"):
        kusp.prims.guard_ring(pair, kind="ptap")


@pytest.mark.parametrize("margin", ["-1u", "21u", "1q"])
def test_ring_rejects_margin(kit, margin):
    pair = kusp.prims.diff_pair(kit=kit)
    with pytest.raises(ValueError, match=margin):
        kusp.prims.guard_ring(pair, margin=margin)


def test_device_rejects(kit):
    with pytest.raises(ValueError, match="'0.1u'"):
        kusp.prims.device(w="0.1u", kit=kit)
    with pytest.raises(ValueError, match="nf 65"):
        kusp.prims.device(nf=65, kit=kit)


def test_wrong_kit_named(monkeypatch):
    with pytest.raises(KitError, match="nokit"):
        kusp.kit.Kit("nokit")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        kusp.prims.diff_pair()


def test_missing_kit_root(tmp_path):
    with pytest.raises(KitError, match="not found"):
        kusp.kit.Kit(root=tmp_path / "nothing")


def test_cli_rejects_configuration(capsys, monkeypatch):
    from kusp.cli import main

    monkeypatch.chdir(Path(__file__).parent)
    assert main(["build", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
