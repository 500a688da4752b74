import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import twotone  # noqa: E402

SCHEMATIC = ROOT / "views" / "mixer.spice"
EXTRACTED = ROOT / "tests" / "cases" / "extracted_rooms.spice"
NMOS, PMOS = "nsg13_lv_nmos", "nsg13_lv_pmos"

# The devices whose rooms the benches measured by name before they were found by their nets.
NAMED = [
    ("ms", "xmsp", NMOS, "xdut.TP", "0"),
    ("ms", "xmsn", NMOS, "xdut.TN", "0"),
    ("quad", "xqpp", NMOS, "IFP", "xdut.TP"),
    ("quad", "xqpn", NMOS, "IFN", "xdut.TP"),
    ("quad", "xqnp", NMOS, "IFP", "xdut.TN"),
    ("quad", "xqnn", NMOS, "IFN", "xdut.TN"),
    ("inj", "xpip", PMOS, "VDDL", "IFP"),
    ("inj", "xpin", PMOS, "VDDL", "IFN"),
]

# X4 is a weak MS finger, X9 to X11 bleed and replica devices; none of them has a room.
FINGERS = {
    "ms": [("ms", "x2", NMOS, "xdut.tp", "0"), ("ms", "x3", NMOS, "xdut.tn", "0")],
    "quad": [
        ("quad", "x5", NMOS, "IFP", "xdut.tp"),
        ("quad", "x6", NMOS, "IFN", "xdut.tp"),
        ("quad", "x7", NMOS, "IFP", "xdut.tn"),
        ("quad", "x8", NMOS, "IFN", "xdut.tn__a_12_34n3"),
    ],
    "inj": [("inj", "x0", PMOS, "VDDL", "IFP"), ("inj", "x1", PMOS, "VDDL", "IFN"), ("inj", "x14", PMOS, "VDDL", "IFP")],
}


def test_the_schematic_gives_the_named_devices():
    assert sorted(twotone.rooms_of(SCHEMATIC)) == sorted(NAMED)


def test_an_extracted_netlist_gives_every_finger_of_every_kind():
    assert sorted(twotone.rooms_of(EXTRACTED)) == sorted(room for rooms in FINGERS.values() for room in rooms)


@pytest.mark.parametrize("kind", list(FINGERS))
def test_a_netlist_without_a_kind_fails_naming_it(tmp_path, kind):
    names = {name for _, name, _, _, _ in FINGERS[kind]}
    lines = EXTRACTED.read_text().replace("\n+", " ").splitlines()
    path = tmp_path / "mixer.spice"
    path.write_text("\n".join(line for line in lines if line.split()[0].lower() not in names) + "\n")
    with pytest.raises(twotone.BenchError, match=f"holds no {kind} device"):
        twotone.rooms_of(path)


def test_a_garbled_instance_line_fails(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text(EXTRACTED.read_text().replace("X6 tp gln IFN VSS sg13_lv_nmos", "X6 tp gln sg13_lv_nmos"))
    with pytest.raises(twotone.BenchError, match="X6: .* is not four nets and the model"):
        twotone.rooms_of(path)


def test_a_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(twotone.BenchError, match="cannot be read"):
        twotone.rooms_of(tmp_path / "absent.spice")
    path = tmp_path / "other.spice"
    path.write_text(EXTRACTED.read_text().replace("mixer", "other"))
    with pytest.raises(twotone.BenchError, match="no subcircuit mixer"):
        twotone.rooms_of(path)


# SUPPLY DECK
# A deck bench cannot list a netlist's devices, so the supply deck's room lines stay fixed text
# and name the schematic's instances; they are held here to the devices that the nets give.


def supply_rooms(text):
    devices = {
        name: (model, high, low or "0")
        for name, high, low, instance, model in re.findall(r"(?m)^let r_(\w+) = v\(([\w.]+)\)(?: - v\(([\w.]+)\))? - @n\.xdut\.(\w+)\.(\w+)\[vdss\]$", text)
        if name == instance
    }
    measured = dict(re.findall(r"(?m)^meas tran (room_\w+) min r_(\w+) ", text))
    lets = dict(re.findall(r"(?m)^let (\w+) = (.*)$", text))

    def under(word):
        if word in measured:
            return {measured[word]}
        return set().union(*(under(other) for other in re.findall(r"\w+", lets[word]) if other in lets or other in measured))

    return [(kind, name, *devices[name]) for kind in ("ms", "quad", "inj") for name in under(f"{kind}_room")]


def test_the_supply_deck_names_the_devices_of_the_schematic():
    text = (ROOT / "benches" / "supply.sp").read_text()
    pins = re.search(r"(?m)^Xdut (.+) mixer$", text)[1].split()
    assert sorted(supply_rooms(text)) == sorted(twotone.rooms_of(SCHEMATIC, pins))
