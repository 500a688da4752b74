import tomllib
from pathlib import Path

from kusp import build

ROOT = Path(__file__).parent.parent


def test_prims_cells_listed():
    config = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    drawn = build.prim_names()
    assert config["library"]["cells"] == drawn
    assert len(drawn) >= 10


def test_prims_span_ranges():
    params = [p for _, _, p in build.PRIMS]
    kinds = {kind for _, kind, _ in build.PRIMS}
    assert {p["nf"] for p in params} >= {1, 8}
    assert {p["dummies"] for p in params} == {0, 1, 2}
    assert {p["pattern"] for p in params} >= {"ABBA", "ABAB"}
    assert kinds == {"nmos", "pmos"}


def test_mixer_cells_listed():
    config = tomllib.loads((ROOT / "signoff" / "mixer.toml").read_text())
    assert config["library"]["cells"] == ["gm_ds", "quad", "rf_core", "mixer"]
    assert config["include"] == "signoff/mixer.limits.toml"
