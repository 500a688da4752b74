import klayout.db as db
import pytest

import kusp
from readback import devices, gates, pin_labels, read, rings

CASES = [
    dict(kind="nmos", w="4u", l="0.13u", nf=4, pattern="ABBA", dummies=1),
    dict(kind="nmos", w="0.15u", l="0.13u", nf=1, pattern="AB", dummies=0),
    dict(kind="nmos", w="3u", l="1u", nf=6, pattern="ABAB", dummies=2),
    dict(kind="pmos", w="2u", l="0.13u", nf=2, pattern="ABAB", dummies=2),
    dict(kind="pmos", w="80u", l="0.13u", nf=8, pattern="ABBA", dummies=1),
]


def ringed(kit, params):
    pair = kusp.prims.diff_pair(kit=kit, **params)
    return kusp.prims.guard_ring(pair, kind="ptap" if params["kind"] == "nmos" else "ntap")


@pytest.mark.parametrize("params", CASES, ids=lambda p: f"{p['kind']}-{p['pattern']}-nf{p['nf']}-d{p['dummies']}")
def test_gates_match_netlist(kit, tmp_path, params):
    comp = ringed(kit, params)
    layout, top = read(comp.write(tmp_path)["gds"])
    drawn, _ = gates(layout, top, kit)
    listed = devices(comp)
    assert len(drawn) == sum(fingers for *_, fingers in listed)
    for element, finger_w, length, _ in listed:
        assert element.model == f"sg13_lv_{params['kind']}"
        assert length == pytest.approx(kusp.kit.parse_um(params["l"]))
    pair_finger = kusp.kit.parse_um(params["w"]) / params["nf"]
    assert all(finger_w == pytest.approx(pair_finger) for _, finger_w, _, _ in listed)
    for box in drawn:
        assert box.height() == pytest.approx(pair_finger)
        assert box.width() == pytest.approx(kusp.kit.parse_um(params["l"]))


@pytest.mark.parametrize("params", CASES[:1] + CASES[3:4])
def test_counts_per_class(kit, params):
    comp = ringed(kit, params)
    names = [element.name for element, *_ in devices(comp)]
    units = params["pattern"].count("A")
    assert sum(name.startswith("XMA") for name in names) == units
    assert sum(name.startswith("XMB") for name in names) == units
    assert sum(name.startswith("XMD") for name in names) == 2 * params["dummies"]


@pytest.mark.parametrize("params", CASES, ids=lambda p: f"{p['kind']}-{p['pattern']}-nf{p['nf']}")
def test_pins_and_ring(kit, tmp_path, params):
    comp = ringed(kit, params)
    layout, top = read(comp.write(tmp_path)["gds"])
    labels = pin_labels(layout, top, kit)
    expected = {name: port.layer for name, port in comp.ports.items() if port.layer}
    assert set(labels) == set(expected)
    for name, layer in expected.items():
        assert [metal for metal, _ in labels[name]] == [layer]
    # the same labels on the text layers, which the kit's KLayout LVS deck reads
    assert pin_labels(layout, top, kit, "text") == labels
    assert expected["B"] == "Metal1"
    assert list(comp.ports) == ["DA", "DB", "GA", "GB", "S", "B"]

    found = rings(layout, top, kit)
    assert len(found) == 1, "the ring is not one closed region"
    polygon, hole = found[0]
    assert polygon.holes() == 1
    _, channel = gates(layout, top, kit)
    assert (channel - hole).is_empty(), "a device lies outside the ring"


def test_cells_of_the_mixer(kit, tmp_path):
    gm = kusp.blocks.gm_ds(kit=kit)
    quad = kusp.blocks.quad(kit=kit)
    for comp, ports, count, ring_count in (
        (gm, ["TP", "TN", "GSP", "GSN", "GWP", "GWN", "VSS"], (8 + 8 + 2) + (4 + 4 + 2), 2),
        (quad, ["TP", "TN", "LOP", "LON", "IFP", "IFN", "VSS"], 2 * (8 + 8 + 2), 1),
    ):
        layout, top = read(comp.write(tmp_path)["gds"])
        drawn, channel = gates(layout, top, kit)
        assert list(comp.ports) == ports
        assert set(pin_labels(layout, top, kit)) == set(ports)
        assert len(drawn) == count
        found = rings(layout, top, kit)
        assert len(found) == ring_count
        holes = found[0][1]
        for _, more in found[1:]:
            holes += more
        assert (channel - holes).is_empty()


def test_gm_ds_drains_tied(kit):
    gm = kusp.blocks.gm_ds(kit=kit)
    strong, weak = gm.elements
    assert strong.nets[:2] == weak.nets[:2] == ["TP", "TN"]
    assert strong.nets[2:4] == ["GSP", "GSN"] and weak.nets[2:4] == ["GWP", "GWN"]


def test_quad_cross_coupled(kit):
    quad = kusp.blocks.quad(kit=kit)
    core = quad.elements[0].child
    switches = set()
    for instance in core.elements:
        rename = dict(zip(instance.child.ports, instance.nets))
        for element in instance.child.elements:
            if not element.name.startswith("XMD"):
                switches.add(tuple(rename[net] for net in element.nets[:3]))
    assert switches == {("IFP", "LOP", "TP"), ("IFN", "LON", "TP"), ("IFP", "LON", "TN"), ("IFN", "LOP", "TN")}


def test_default_names_are_unique(kit):
    first = kusp.prims.diff_pair(kit=kit)
    second = kusp.prims.diff_pair(kit=kit)
    assert first.name != second.name
    with pytest.raises(ValueError, match="exists already"):
        kusp.prims.diff_pair(name=first.name, kit=kit)


# One-finger dummies whose gate is narrower than a contact, at lengths off the 10 nm grid
@pytest.mark.parametrize(
    "factory, params",
    [
        (kusp.prims.diff_pair, dict(kind="pmos", w="15.04u", l="0.275u", nf=8, pattern="ABBAABBA", dummies=1)),
        (kusp.prims.common_centroid, dict(kind="pmos", w="2.1u", l="0.195u", nf=7, rows=("AB", "BA"), dummies=1, dummy_rows=1)),
    ],
    ids=["pair-l0p275", "cc-l0p195"],
)
def test_short_gate_bars_hold_a_contact(kit, tmp_path, factory, params):
    core = factory(kit=kit, **params)
    comp = kusp.prims.guard_ring(core, kind="ntap")
    layout, top = read(comp.write(tmp_path)["gds"])
    drawn, _ = gates(layout, top, kit)
    assert len(drawn) == sum(fingers for *_, fingers in devices(comp))


# A BARE CELL IS NOT WRITTEN ALONE
@pytest.mark.parametrize(
    "factory, params",
    [
        (kusp.prims.diff_pair, dict(kind="nmos", dummies=1)),
        (kusp.prims.diff_pair, dict(kind="pmos", dummies=0)),
        (kusp.prims.device, dict(kind="nmos")),
        (kusp.prims.mirror, dict(kind="pmos")),
        (kusp.prims.common_centroid, dict(kind="nmos")),
    ],
    ids=["pair-nmos", "pair-pmos", "device", "mirror", "cc"],
)
def test_bare_cell_is_refused(kit, tmp_path, factory, params):
    core = factory(kit=kit, **params)
    with pytest.raises(ValueError, match="guard_ring"):
        core.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_ring_ties_what_it_holds(kit):
    pair = kusp.prims.diff_pair(kit=kit)
    assert pair.untied() == [pair.name]
    assert kusp.prims.guard_ring(pair).untied() == []
    assert kusp.blocks.gm_ds(kit=kit).untied() == []


# ARRAYS OF FEW NARROW UNITS IN SEVERAL ROWS
@pytest.mark.parametrize("rows", [("A", "A"), ("AB", "BA"), ("ABC", "CBA"), ("ABCD", "DCBA")])
def test_short_rows_fit_their_straps(kit, tmp_path, rows):
    core = kusp.prims.common_centroid(kit=kit, w="0.15u", nf=1, rows=rows, dummies=0, dummy_rows=0)
    comp = kusp.prims.guard_ring(core, kind="ptap")
    layout, top = read(comp.write(tmp_path)["gds"])
    assert set(pin_labels(layout, top, kit)) == {name for name, port in comp.ports.items() if port.layer}


# LATCH-UP REACH OF A RING
@pytest.mark.parametrize("kind, ring, rule", [("nmos", "ptap", "LU.b"), ("pmos", "ntap", "LU.a")])
def test_array_too_large_for_its_ring(kit, kind, ring, rule):
    core = kusp.prims.interdigitated(kit=kit, w="5u", l="2u", nf=1, classes="AB", units=8, dummies=0, dummy_rows=2, kind=kind)
    with pytest.raises(ValueError, match=f"23.21 um inside its {ring} ring, past the 20 um of {rule}"):
        kusp.prims.guard_ring(core, kind=ring)


@pytest.mark.parametrize("half, refused", [(19.995, False), (20.005, True)])
def test_reach_just_inside_and_past(half, refused):
    import klayout.db as db

    from kusp.prims.guard_ring import LATCHUP_REACH_UM, farthest_from_ring

    inner = db.DBox(0, 0, 100, 2 * half)
    boxes = [db.DBox(40, half - 0.1, 60, half + 0.1), db.DBox(0.5, 0.5, 1, 1)]
    assert farthest_from_ring(boxes, inner) == pytest.approx(half)
    assert farthest_from_ring(list(reversed(boxes)), inner) == pytest.approx(half)
    assert (farthest_from_ring(boxes, inner) > LATCHUP_REACH_UM) is refused


def mirrored(box):
    return db.DBox(-box.right, box.bottom, -box.left, box.top)


def test_rf_core_is_mirrored_about_its_axis(kit, tmp_path):
    gm = kusp.blocks.gm_ds(kit=kit)
    quad = kusp.blocks.quad(kit=kit)
    core = kusp.blocks.rf_core(gm, quad, kit=kit)
    assert list(core.ports) == ["RFP", "RFN", "GLP", "GLN", "IFP", "IFN", "GSP", "GSN", "GWP", "GWN", "TP", "TN", "VSS"]
    for left, right in (("TP", "TN"), ("RFP", "RFN")):
        assert core.ports[left].box == mirrored(core.ports[right].box), f"{left} and {right} are not mirrored"
    layout, top = read(core.write(tmp_path)["gds"])
    assert set(pin_labels(layout, top, kit)) == set(core.ports)
    couplings = [element for element in core.elements if element.name.startswith("XC")]
    assert [element.nets for element in couplings] == [["RFP", "GSP"], ["RFP", "GWP"], ["RFN", "GSN"], ["RFN", "GWN"]]


def test_rf_core_refuses_a_coupling_it_cannot_draw(kit):
    gm = kusp.blocks.gm_ds(kit=kit)
    quad = kusp.blocks.quad(kit=kit)
    with pytest.raises(ValueError, match="w"):
        kusp.blocks.rf_core(gm, quad, strong_ff=5, kit=kit)
