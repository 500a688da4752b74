import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import drops  # noqa: E402
import rooms  # noqa: E402
import supply  # noqa: E402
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
    assert sorted(rooms.rooms_of(SCHEMATIC, twotone.PINS)) == sorted(NAMED)


def test_an_extracted_netlist_gives_every_finger_of_every_kind():
    assert sorted(rooms.rooms_of(EXTRACTED, twotone.PINS)) == sorted(room for found in FINGERS.values() for room in found)


@pytest.mark.parametrize("kind", list(FINGERS))
def test_a_netlist_without_a_kind_fails_naming_it(tmp_path, kind):
    names = {name for _, name, _, _, _ in FINGERS[kind]}
    lines = EXTRACTED.read_text().replace("\n+", " ").splitlines()
    path = tmp_path / "mixer.spice"
    path.write_text("\n".join(line for line in lines if line.split()[0].lower() not in names) + "\n")
    with pytest.raises(rooms.BenchError, match=f"holds no {kind} device"):
        rooms.rooms_of(path, twotone.PINS)


def test_a_garbled_instance_line_fails(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text(EXTRACTED.read_text().replace("X6 tp gln IFN VSS sg13_lv_nmos", "X6 tp gln sg13_lv_nmos"))
    with pytest.raises(rooms.BenchError, match="X6: .* is not four nets and the model"):
        rooms.rooms_of(path, twotone.PINS)


def test_a_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(rooms.BenchError, match="cannot be read"):
        rooms.rooms_of(tmp_path / "absent.spice", twotone.PINS)
    path = tmp_path / "other.spice"
    path.write_text(EXTRACTED.read_text().replace("mixer", "other"))
    with pytest.raises(rooms.BenchError, match="no subcircuit mixer"):
        rooms.rooms_of(path, twotone.PINS)


# SUPPLY BENCH
# The supply bench named these instances in its measures before it found its devices by their nets.


def test_the_supply_bench_measures_the_named_devices_of_the_schematic():
    assert supply.PINS == twotone.PINS
    text = supply.deck("h.spice", SCHEMATIC, 8, 4, *rooms.rooms_control(rooms.rooms_of(SCHEMATIC, supply.PINS), supply.START, supply.STOP), drops.terminals(SCHEMATIC, supply.PINS))
    lets = re.findall(r"(?m)^let room_(\w+) = v\(([\w.]+)\) - (?:v\(([\w.]+)\)|0) - @n\.xdut\.(\w+)\.(\w+)\[vdss\]$", text)
    assert sorted((name, model, high, low or "0") for name, high, low, instance, model in lets if name == instance) == sorted(room[1:] for room in NAMED)
    assert sorted(re.findall(r"(?m)^meas tran room_(\w+) min room_\1 from=1.6e-07 to=1.8e-07$", text)) == sorted(room[1] for room in NAMED)
