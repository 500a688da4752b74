import os

import klayout.db as db
import pytest

import kusp
from kusp.check import CheckError, load
from kusp.check.arrays import arrays, centroid, dummies
from kusp.check.ring import ring
from kusp.component import Component
from kusp.prims.row import Row, RowUnit


def row_cell(kit, tmp_path, letters, name="case"):
    """One row of one-finger units, D for a dummy, every other letter a class of its own nets."""
    row = Row("nmos", 1.0, 0.13)
    for index, letter in enumerate(letters):
        if letter == "D":
            row.add(RowUnit(f"MD{index}", "D", 1, dummy=True))
        else:
            row.add(RowUnit(f"M{letter}{index}", letter, 1, drain=f"D{letter}", gate=f"G{letter}", source="S"))
    classes = sorted(set(letters) - {"D"})
    below = ["S"] + [f"D{letter}" for letter in classes] + (["B"] if "D" in letters else [])
    above = [f"G{letter}" for letter in classes]
    comp = row.build(name, kit, bulk="B", below=below, above=above, ports=below + above + ["B"])
    ringed = kusp.prims.guard_ring(comp, kind="ptap", name=f"{name}_ring")
    path = ringed.write(tmp_path)["gds"]
    return load(path, ringed.name)


# CENTROID

def test_centroid_passes_common_centroid(kit, tmp_path):
    layout, top = row_cell(kit, tmp_path, "DABBAD")
    assert centroid(layout, top, kit) == []


@pytest.mark.parametrize("letters", ["DABCBACD", "DACBCABD"])
def test_centroid_reports_worst_class(kit, tmp_path, letters):
    # with one-finger units a pitch of 1.02 um apart, two classes sit half a pitch left of
    # the centre and the third a whole pitch right, whichever letter it has
    layout, top = row_cell(kit, tmp_path, letters)
    findings = centroid(layout, top, kit)
    assert len(findings) == 1
    assert "(+1.020, +0.000) um" in findings[0].text
    assert "3 of 4 classes off" in findings[0].text


def test_centroid_just_inside_and_past_one_grid_step(kit):
    from kusp.check.extract import Device

    def judged(shift):
        members = [
            Device("nmos", -1.0, 0.0, 1.0, 0.13, "s", "ga", "da"),
            Device("nmos", 1.0, 0.0, 1.0, 0.13, "s", "ga", "da"),
            Device("nmos", -0.5 + shift, 0.0, 1.0, 0.13, "s", "gb", "db"),
            Device("nmos", 0.5 + shift, 0.0, 1.0, 0.13, "s", "gb", "db"),
        ]
        from kusp.check import arrays as module

        original = module.arrays
        module.arrays = lambda *args: [module.Array("case", [members])]
        try:
            return module.centroid(None, None, kit)
        finally:
            module.arrays = original

    assert judged(0.004) == []
    assert len(judged(0.006)) == 1


# DUMMIES

@pytest.mark.parametrize("letters, ends", [("DABBAD", []), ("DABBA", ["right"]), ("ABBAD", ["left"]), ("ABBA", ["left", "right"])])
def test_dummies(kit, tmp_path, letters, ends):
    layout, top = row_cell(kit, tmp_path, letters)
    found = dummies(layout, top, kit)
    assert sorted(finding.text.split("on the ")[1].split(" ")[0] for finding in found) == ends


def test_lone_device_is_no_array(kit, tmp_path):
    unit = kusp.prims.device(w="3u", nf=3, kit=kit)
    ringed = kusp.prims.guard_ring(unit)
    layout, top = load(ringed.write(tmp_path)["gds"], ringed.name)
    assert arrays(layout, top, kit) == []


def test_stacked_pairs_are_two_arrays(kit, tmp_path):
    quad = kusp.blocks.quad(kit=kit)
    layout, top = load(quad.write(tmp_path)["gds"], "quad")
    assert [len(array.rows) for array in arrays(layout, top, kit)] == [1, 1]


def test_dummy_rows_join_their_array(kit, tmp_path):
    core = kusp.prims.common_centroid(rows=("ABBA", "BAAB"), dummy_rows=1, kit=kit)
    ringed = kusp.prims.guard_ring(core)
    layout, top = load(ringed.write(tmp_path)["gds"], ringed.name)
    found = arrays(layout, top, kit)
    assert [len(array.rows) for array in found] == [4]
    assert centroid(layout, top, kit) == []


# RING

def drawn_ring(kit, tmp_path, gap=False, outside=False):
    pair = kusp.prims.diff_pair(kit=kit)
    comp = Component("ringcase", kit)
    comp.place(pair, 30.0 if outside else 0.0, 0.0)
    extent = pair.bbox()
    inner = extent.enlarged(1.0, 1.0)
    outer = inner.enlarged(1.0, 1.0)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    if gap:
        left = sides.pop(2)
        middle = (left.bottom + left.top) / 2
        sides += [db.DBox(left.left, left.bottom, left.right, middle - 0.5), db.DBox(left.left, middle + 0.5, left.right, left.top)]
    for side in sides:
        comp.rect("Activ", side)
        comp.rect("pSD", side.enlarged(0.03, 0.03))
    path = comp.write(tmp_path)["gds"]
    return load(path, "ringcase")


def test_ring_closed(kit, tmp_path):
    layout, top = drawn_ring(kit, tmp_path)
    assert ring(layout, top, kit) == []


def test_ring_gap(kit, tmp_path):
    layout, top = drawn_ring(kit, tmp_path, gap=True)
    found = ring(layout, top, kit)
    assert len(found) == 1 and "0 hole" in found[0].text


def test_ring_device_outside(kit, tmp_path):
    layout, top = drawn_ring(kit, tmp_path, outside=True)
    found = ring(layout, top, kit)
    assert found and all("outside" in finding.text for finding in found)


def test_generated_rings_pass(kit, tmp_path):
    for comp in (kusp.blocks.gm_ds(kit=kit), kusp.prims.guard_ring(kusp.prims.diff_pair(kind="pmos", kit=kit), kind="ntap")):
        layout, top = load(comp.write(tmp_path)["gds"], comp.name)
        assert ring(layout, top, kit) == []


# INPUT

def test_missing_file(tmp_path):
    with pytest.raises(CheckError, match="no GDS"):
        load(tmp_path / "none.gds", "x")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    with pytest.raises(CheckError):
        load(path, "x")


def test_missing_top_cell(kit, tmp_path):
    layout, _ = row_cell(kit, tmp_path, "DABBAD")
    with pytest.raises(CheckError, match="no cell named nothere"):
        load(tmp_path / "case_ring.gds", "nothere")


# A CELL WITHOUT A RING
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ring_reports_a_cell_without_a_ring(kit, tmp_path, kind):
    from kusp.views import gds

    pair = kusp.prims.diff_pair(kind=kind, name=f"bare_{kind}", kit=kit)
    layout, top = load(gds.write(pair, tmp_path / "bare.gds"), pair.name)
    findings = ring(layout, top, kit)
    assert len(findings) == 1
    assert "10 gate(s) lie inside no ring" in findings[0].text


def test_ring_reports_a_pair_beside_its_ring(kit, tmp_path):
    from kusp.views import gds

    inside = kusp.prims.guard_ring(kusp.prims.diff_pair(kit=kit), kind="ptap")
    outside = kusp.prims.diff_pair(kit=kit, nf=2, pattern="AB", dummies=0)
    comp = Component("beside", kit)
    comp.place(inside)
    comp.place(outside, x=inside.bbox().right + 5.0)
    layout, top = load(gds.write(comp, tmp_path / "beside.gds"), "beside")
    findings = ring(layout, top, kit)
    assert [finding.cell for finding in findings] == ["beside"]
    assert "4 gate(s) lie inside no ring" in findings[0].text


def test_ring_lets_a_block_of_ringed_devices_and_resistors_pass(kit, tmp_path):
    """A resistor in its own ring beside a ringed pair is a cell of its own, not a tie of the
    block: the block holds closed rings only. Before the resistor's ring was held apart, the
    block read as one ring of two pieces."""
    from kusp.views import gds

    pair = kusp.prims.guard_ring(kusp.prims.diff_pair(kit=kit), kind="ptap")
    res = kusp.prims.guard_ring(kusp.prims.resistor(w="0.5u", l="5u", segments=2, kit=kit), kind="ptap")
    comp = Component("block_of_rings", kit)
    comp.place(pair)
    comp.place(res, x=pair.bbox().right + 5.0 - res.bbox().left)
    layout, top = load(gds.write(comp, tmp_path / "block.gds"), "block_of_rings")
    assert ring(layout, top, kit) == []


def test_ring_still_reports_a_bare_pair_beside_a_ringed_resistor(kit, tmp_path):
    from kusp.views import gds

    res = kusp.prims.guard_ring(kusp.prims.resistor(w="0.5u", l="5u", kit=kit), kind="ptap")
    bare = kusp.prims.diff_pair(kit=kit, nf=2, pattern="AB", dummies=0)
    comp = Component("bare_beside_resistor", kit)
    comp.place(res)
    comp.place(bare, x=res.bbox().right + 5.0)
    layout, top = load(gds.write(comp, tmp_path / "bare.gds"), "bare_beside_resistor")
    findings = ring(layout, top, kit)
    assert len(findings) == 1 and "4 gate(s) lie inside no ring" in findings[0].text
