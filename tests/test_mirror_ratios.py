import re
from pathlib import Path

import pytest

import kusp
from kusp import build
from readback import devices, gates, read

ROOT = Path(__file__).resolve().parent.parent
RING = {"nmos": "ptap", "pmos": "ntap"}


def totals(comp):
    """Fingers and width of every drain class below a mirror, dummies left out."""
    found = {}
    for element, finger_w, _, fingers in devices(comp):
        if element.name.startswith("XMD"):
            continue
        count, width = found.get(element.nets[0], (0, 0.0))
        found[element.nets[0]] = (count + fingers, width + finger_w * fingers)
    return found


def committed_core(cell):
    """The element lines of a committed view's core subcircuit."""
    lines = (ROOT / "views" / "prims" / f"{cell}.spice").read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell}_core ")))
    end = lines.index(f".ends {cell}_core")
    return lines[start + 1 : end]


# ODD COUNTS DRAWN AS HALVES


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("ratio, counts", [("1:1", [1, 1]), ("1:3", [1, 3])])
def test_odd_counts_keep_the_ratio(kit, kind, ratio, counts):
    comp = kusp.prims.mirror(kind=kind, w="2u", l="0.5u", nf=4, ratio=ratio, kit=kit)
    assert comp.info["ratio"] == counts
    assert comp.info["halves"] is True
    assert totals(comp) == {
        "IN": (counts[0] * 4, pytest.approx(counts[0] * 2.0)),
        "OUT": (counts[1] * 4, pytest.approx(counts[1] * 2.0)),
    }
    active = [element for element, *_ in devices(comp) if not element.name.startswith("XMD")]
    assert len(active) == 2 * sum(counts)
    assert all(element.params["ng"] == "2" for element in active)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("ratio", ["1:1", "1:3"])
def test_halves_stand_mirror_symmetric_between_dummies(kit, kind, ratio):
    comp = kusp.prims.mirror(kind=kind, w="2u", nf=2, ratio=ratio, dummies=2, kit=kit)
    units = comp.info["units"]
    labels = [label for _, label, _ in units]
    assert labels == labels[::-1]
    assert labels[:2] == labels[-2:] == ["dummy", "dummy"]
    assert "dummy" not in labels[2:-2]
    centre = (units[0][2].left + units[-1][2].right) / 2
    for (_, label, box), (_, twin, other) in zip(units, reversed(units)):
        assert label == twin
        assert box.center().x - centre == pytest.approx(centre - other.center().x, abs=kit.grid)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_drawn_gates_match_the_halves(kit, tmp_path, kind):
    core = kusp.prims.mirror(kind=kind, w="2u", nf=2, ratio="1:3", kit=kit)
    comp = kusp.prims.guard_ring(core, kind=RING[kind], kit=kit)
    layout, top = read(comp.write(tmp_path)["gds"])
    drawn, _ = gates(layout, top, kit)
    assert len(drawn) == sum(fingers for *_, fingers in devices(comp))


# RATIOS DRAWN AS BEFORE


@pytest.mark.parametrize("cell", ["prim_n_mirror_1_4", "prim_n_mirror_1_2_d0", "prim_p_mirror_2_4_2"])
def test_ratios_of_at_most_one_odd_count_draw_their_committed_devices(kit, cell):
    kind, params = next((kind, params) for name, kind, params in build.MIRRORS if name == cell)
    core = kusp.prims.mirror(kind=kind, name=f"{cell}_core", kit=kit, **params)
    assert core.info["halves"] is False
    assert [element.line() for element in core.elements] == committed_core(cell)


# REFUSED


@pytest.mark.parametrize("ratio, nf", [("1:1", 1), ("1:1", 3), ("1:3", 5)])
def test_odd_nf_with_halves_is_refused(kit, ratio, nf):
    with pytest.raises(ValueError) as error:
        kusp.prims.mirror(w=f"{nf}u", nf=nf, ratio=ratio, kit=kit)
    assert repr(ratio) in str(error.value)
    assert f"nf={nf}" in str(error.value)
    assert kit.layout.cells() == 0


@pytest.mark.parametrize("ratio", ["1:x", "", "1", "0:1", "1:-1", "1::3"])
def test_garbled_ratio_is_refused(kit, ratio):
    with pytest.raises(ValueError, match=re.escape(f"ratio {ratio!r}")):
        kusp.prims.mirror(ratio=ratio, kit=kit)
    assert kit.layout.cells() == 0

