import re
from pathlib import Path

import pytest

import kusp
from kusp.blocks.mixer import PORTS, SizingFileError, defaults

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


# ARGUMENTS
@pytest.mark.parametrize(
    "arguments, words",
    [
        (dict(gm_strong={"w": "12q"}), "strong w '12q'"),
        (dict(gm_strong={"w": "200u"}), "strong w '200u' over nf=8"),
        (dict(gm_weak={"l": "0.1u"}), "'0.1u' is below"),
        (dict(gm_strong={"nf": 0}), "strong nf 0"),
        (dict(gm_strong={"width": "12u"}), "strong has unknown keys width"),
        (dict(gm_strong={"current_ua": 961}), "not a whole number of 5 uA units"),
        (dict(gm_weak={"nf": 2}), "weak nf=2 must be 4"),
        (dict(bleed={"base_ua": 310}), "bleed base_ua 310"),
        (dict(bleed={"base_ua": 1000}), "leaves the quad no current"),
        (dict(bleed="375u"), "bleed must be a dict"),
        (dict(coupling={"strong_ff": -3}), "coupling strong_ff -3"),
        (dict(load={"ohms": 30, "w": "2u"}), "load ohms 30 is too low"),
        (dict(loop={"cm_ratio": [4, 3]}), "loop cm_ratio 3"),
        (dict(mixer_gain=3), "no section 'mixer_gain'"),
    ],
)
def test_bad_argument_is_named(kit, arguments, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        kusp.blocks.gilbert_ds(kit=kit, **arguments)


@pytest.mark.parametrize(
    "text, words",
    [
        ("[strong\nw = ", "is not TOML"),
        ('[strong]\nw = "12u"\n[weak]\nw = "7.44u"\n', "has no l, nf, current_ua in [strong]"),
        (None, "has no [circuit.lo] section"),
        (None, "has no [quad] section"),
    ],
)
def test_garbled_sizing_file(kit, tmp_path, text, words):
    path = tmp_path / "mixer.toml"
    if text is None:
        section = re.search(r"\[(\S+)\]", words).group(1)
        kept = [block for block in (ROOT / "sizing" / "mixer.toml").read_text().split("\n\n") if not block.startswith(f"[{section}]")]
        text = "\n\n".join(kept)
    path.write_text(text)
    with pytest.raises(SizingFileError, match=re.escape(words)):
        kusp.blocks.gilbert_ds(sizing=path, kit=kit)


@pytest.mark.parametrize("text, words", [('w = "48u"\nvt = 1', "holds vt, not keys of w, l, nf"), ("w = 3", None)])
def test_circuit_section_redraws_a_sized_device(kit, tmp_path, text, words):
    path = tmp_path / "mixer.toml"
    committed = (ROOT / "sizing" / "mixer.toml").read_text()
    blocks = [block for block in committed.split("\n\n") if not block.startswith("[circuit.quad]")]
    path.write_text("\n\n".join(blocks) + "\n\n[circuit.quad]\n" + text + "\n")
    if words:
        with pytest.raises(SizingFileError, match=re.escape(words)):
            defaults(path)
    else:
        assert defaults(path)["quad"]["w"] == 3


def test_missing_sizing_file(kit, tmp_path):
    with pytest.raises(SizingFileError, match="no sizing file"):
        kusp.blocks.gilbert_ds(sizing=tmp_path / "none.toml", kit=kit)


def test_every_section_follows_the_committed_sizing(kit):
    import tomllib

    committed = tomllib.loads((ROOT / "sizing" / "mixer.toml").read_text())
    sized = defaults()
    assert sized["strong"]["w"] == committed["strong"]["w"] and sized["quad"]["l"] == committed["quad"]["l"]
    assert sized["quad"]["w"] == committed["circuit"]["quad"]["w"] != committed["quad"]["w"]
    assert sized["load"]["ohms"] == committed["circuit"]["load"]["ohms"]
    assert sized["loop"]["tail_ratio"] == committed["circuit"]["loop"]["tail_ratio"]
    mixer = kusp.blocks.gilbert_ds(gm_strong={"w": "16u"}, kit=kit)
    line = next(element.line() for element in mixer.elements if element.name == "XMSP")
    assert line == "XMSP TP GSP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8"


# VIEW
def test_write_gives_the_schematic_and_its_symbol_alone(kit, tmp_path):
    """The schematic has no layout, so no GDS and no LEF; floorplan.draw draws the mixer."""
    written = kusp.blocks.gilbert_ds(kit=kit).write(tmp_path)
    assert list(written) == ["spice", "sym"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mixer.spice", "mixer.sym"]


def test_view_holds_only_kit_devices():
    lines = (ROOT / "views" / "mixer.spice").read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt mixer ")))
    assert lines[start].split()[2:] == PORTS
    body = lines[start + 1 : lines.index(".ends mixer")]
    assert len(body) > 100
    for line in body:
        words = line.split()
        assert words[0].startswith("X"), line
        model = next(word for word in reversed(words) if "=" not in word)
        assert model in KIT_DEVICES, line
    mirrors = [line for line in body if re.search(r"\bm=", line)]
    assert mirrors == []
