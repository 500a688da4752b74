"""The mixer drawn whole in its symmetric floorplan (kusp.blocks.floorplan): its cells, their
refusals, the drawn cell's ports and device list, and its symmetry. DRC, LVS, the LEF check
and extraction are signoff's on the drawn mixer; the own checks run on it in kusp check mixer."""
import klayout.db as db
import pytest

import kusp
from kusp.blocks import floorplan, gilbert_ds, placed
from kusp.component import Element
from kusp.views import lef

METALS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


def metal_nets(comp):
    """Metal connectivity of a drawn cell, Metal1 to Metal5 through their vias."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(comp.layout, comp.cell, []))
    layers = {name: l2n.make_layer(comp.layer(name), name) for name in METALS}
    for name in METALS:
        l2n.connect(layers[name])
    for lower, cut, upper in zip(METALS[0::2], METALS[1::2], METALS[2::2]):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def test_quad_is_drawn_at_the_schematic_width(kit):
    switch = kusp.blocks.quad(kit=kit).info["switch"]
    schematic = {element.name: element for element in gilbert_ds(kit=kit).elements}
    assert switch["w"] == schematic["XQPP"].params["w"] and int(switch["nf"]) == int(schematic["XQPP"].params["ng"])


def test_rf_core_joins_the_transconductor_and_quad_rings_on_metal(kit):
    core = kusp.blocks.rf_core(kusp.blocks.gm_ds(kit=kit), kusp.blocks.quad(kit=kit), kit=kit)
    l2n, layers = metal_nets(core)
    bottom = core.bbox().bottom + 0.5  # the transconductor's lowest ring bar
    ring = l2n.probe_net(layers["Metal1"], db.DPoint(0.0, bottom))
    bar = l2n.probe_net(layers["Metal1"], core.info["vss_bar"].center())
    assert ring is not None and bar is not None
    assert ring.cluster_id == bar.cluster_id


@pytest.mark.parametrize("p_side, n_side", [("XRBSP", "XRBSN"), ("XPBP1", "XPBN1"), ("XNBSP0", "XNBSN0"), ("XCLSP", "XCLSN"), ("XPBP", "XPBN")])
def test_mirror_name(p_side, n_side):
    assert floorplan.mirror_name(p_side) == n_side


def test_mirror_name_refuses_a_shared_element():
    with pytest.raises(floorplan.FloorplanError, match="XNMSC names no P side element"):
        floorplan.mirror_name("XNMSC")


def resistor_element(name, w, l):
    return Element(name, [f"{name}_A", f"{name}_B", "VSS"], "rppd", {"w": w, "l": l})


def test_a_bank_draws_each_resistor_at_its_length_between_two_dummies(kit):
    ring, nets = floorplan.resistor_bank([(resistor_element("XR1", "0.5u", "38.19u"), 2), (resistor_element("XR2", "0.5u", "18.96u"), 1)], kit, "bank_case")
    assert nets == {"0_PLUS": "XR1_A", "0_MINUS": "XR1_B", "1_PLUS": "XR2_A", "1_MINUS": "XR2_B", "B": "VSS"}
    core = ring.elements[0].child
    lengths = [sum(float(item.params["l"].rstrip("u")) for item in element.child.elements) for element in core.elements]
    assert lengths == pytest.approx([38.19, 18.96], abs=0.01)
    # two resistors and two dummies: the dummies are drawn but have no SPICE element
    assert len(core.elements) == 2 and core.bbox().width() > (3 + 2) * 1.5 - 1.0


def test_a_bank_refuses_two_widths_and_too_long_a_segment(kit):
    with pytest.raises(floorplan.FloorplanError, match="widths"):
        floorplan.resistor_bank([(resistor_element("XR1", "0.5u", "10u"), 1), (resistor_element("XR2", "2u", "10u"), 1)], kit, "bank_widths")
    with pytest.raises(floorplan.FloorplanError, match="XR3: 1 segments of 20.005 um"):
        floorplan.resistor_bank([(resistor_element("XR3", "0.5u", "20.005u"), 1)], kit, "bank_long")
    floorplan.resistor_bank([(resistor_element("XR4", "0.5u", "20u"), 1)], kit, "bank_limit")


def test_a_device_ring_refuses_another_bulk(kit):
    first = Element("XA", ["A", "G", "VDD", "VDD"], "sg13_lv_pmos", {"w": "1u", "l": "0.13u", "ng": "1"})
    second = Element("XB", ["B", "G", "VDDL", "VDDL"], "sg13_lv_pmos", {"w": "1u", "l": "0.13u", "ng": "1"})
    with pytest.raises(floorplan.FloorplanError, match="XB differs in kind or bulk from XA"):
        floorplan.device_ring([first, second], kit, "ring_case")


def test_the_injection_array_refuses_another_finger_count(kit):
    left = Element("XPIP", ["IFP", "VGINJ", "VDDL", "VDDL"], "sg13_lv_pmos", {"w": "880u", "l": "1u", "ng": "88"})
    right = Element("XPIN", ["IFN", "VGINJ", "VDDL", "VDDL"], "sg13_lv_pmos", {"w": "880u", "l": "1u", "ng": "88"})
    with pytest.raises(floorplan.FloorplanError, match="not one pair of 12 units of 8 fingers"):
        floorplan.injection([left, right], kit, "inj_case")


@pytest.fixture(scope="module")
def drawn():
    kit = kusp.kit.Kit()
    schematic = gilbert_ds(kit=kit)
    core = kusp.blocks.rf_core(kusp.blocks.gm_ds(kit=kit), kusp.blocks.quad(kit=kit), kit=kit)
    captured = {}
    route = placed.route

    def spy(comp, items, *args, **kwargs):
        captured["items"] = items
        return route(comp, items, *args, **kwargs)

    placed.route = spy
    try:
        comp = floorplan.draw(schematic, core, kit=kit, name="mixer_sym_case")
    finally:
        placed.route = route
    return schematic, comp, captured["items"]


def test_the_drawn_mixer_has_the_schematic_devices_and_a_pin_on_every_port(drawn):
    schematic, comp, _ = drawn
    assert list(comp.ports) == list(schematic.ports)
    assert comp.ports["RFP"].layer == "TopMetal1" and comp.ports["LOP"].layer in ("Metal5", "Metal3")
    # the LO pins of the two sides lie on one trunk layer at one height
    lop, lon = comp.ports["LOP"], comp.ports["LON"]
    assert lop.layer == lon.layer and lop.box.center().y == pytest.approx(lon.box.center().y)
    assert [element.line() for element in comp.elements] == [element.line() for element in schematic.elements]
    assert sorted(lef.pins(lef.text(comp), "mixer_sym_case")) == sorted(schematic.ports)


def test_each_n_side_cell_is_the_p_side_cell_reflected(drawn):
    _, comp, items = drawn
    boxes = {child.name: child.bbox().transformed(trans) for row, child, nets, trans in items}
    pairs = [name for name in boxes if "_p_" in name]
    assert len(pairs) == 7  # gate bias resistors, bleed, DAC, LO series and shunt capacitors, other resistors, load
    for name in pairs:
        left, right = boxes[name], boxes[name.replace("_p_", "_n_")]
        assert (right.left, right.bottom, right.right, right.top) == pytest.approx((-left.right, left.bottom, -left.left, left.top), abs=0.01)
    core = boxes["rf_core_pins"]
    assert core.left == pytest.approx(-core.right, abs=0.01)


def test_no_trunk_runs_beside_a_quiet_trunk(drawn):
    _, comp, _ = drawn
    trunks = comp.info["trunks"]
    space = placed.TRACK_PITCH_UM + placed.PAD_UM
    checked = 0
    for (row, net), ((index, layer), (low, high)) in trunks.items():
        if net not in floorplan.QUIET:
            continue
        checked += 1
        for (other_row, other), ((other_index, other_layer), (start, end)) in trunks.items():
            beside = (other_layer == layer and abs(other_index - index) == 1) or (other_layer != layer and other_index == index)
            if other_row == row and other != net and beside:
                assert high + space <= start or end + space <= low, f"{other} runs beside {net} in row {row}"
    assert checked >= 8


def test_the_pairs_share_a_track_where_they_do_not_meet(drawn):
    _, comp, _ = drawn
    trunks = comp.info["trunks"]
    for first, second in (("GSP", "GSN"), ("TP", "TN"), ("GLP", "GLN"), ("LOP", "LON"), ("IFP", "IFN")):
        assert trunks[("A", first)][0] == trunks[("A", second)][0], f"{first} and {second}"


def test_the_if_pins_are_wide_trunks_mirrored_about_the_axis(drawn):
    _, comp, _ = drawn
    ifp, ifn = comp.ports["IFP"].box, comp.ports["IFN"].box
    assert ifp.height() == pytest.approx(placed.WIDE_TRUNK_UM) and ifn.height() == pytest.approx(placed.WIDE_TRUNK_UM)
    assert (ifn.left, ifn.bottom, ifn.right, ifn.top) == pytest.approx((-ifp.right, ifp.bottom, -ifp.left, ifp.top), abs=0.01)


def test_busy_holds_a_pitch_either_side_of_a_quiet_line():
    used = [(0.0, 0.0, 10.0, False), (5.0, 0.0, 10.0, True), (9.0, 20.0, 30.0, False)]
    assert placed._busy(used, 0.0, 10.0) == [0.0, 5.0 - placed.PITCH_UM, 5.0, 5.0 + placed.PITCH_UM]
    assert placed._busy(used, 0.0, 10.0, hush=True) == [-placed.PITCH_UM, 0.0, placed.PITCH_UM, 5.0 - placed.PITCH_UM, 5.0, 5.0 + placed.PITCH_UM]
    # a hold that ends more than half a um before the line's begins is no conflict
    assert placed._busy(used, 10.6, 19.4) == []
    assert placed._busy(used, 10.4, 19.4) == [0.0, 5.0 - placed.PITCH_UM, 5.0, 5.0 + placed.PITCH_UM]


@pytest.mark.parametrize("layer, apart", [("Metal2", 0.8), ("Metal3", 0.65)])
def test_a_jog_keeps_clear_of_landings_on_its_metal_just_past_its_spacing(layer, apart):
    state = {"Metal2": ([], []), "Metal3": ([], [])}
    state[layer][1].append((0.0, 5.0))  # a landing at x = 5
    jog = [(layer, apart - 0.01, (0.0, 10.0), 0.0)]
    assert not placed._fits(state, jog, [])
    assert placed._fits(state, [(layer, apart + 0.01, (0.0, 10.0), 0.0)], [])
    # the jog's own pad, kept among the landings, is no conflict
    assert placed._fits(state, [(layer, 0.0, (4.5, 10.0), 5.0)], [])
    # a landing under an existing jog is refused, in either order of drawing
    state[layer][0].append((3.0, (0.0, 10.0)))
    assert not placed._fits(state, [], [(layer, 3.0 + apart - 0.01, 4.0)])
    assert placed._fits(state, [], [(layer, 3.0 + apart + 0.01, 4.0)])


def test_packing_keeps_items_apart_and_off_the_hole(kit):
    def cap(name, side):
        return (kusp.prims.capacitor(w=f"{side}u", l=f"{side}u", name=name, kit=kit), {"PLUS": "A", "MINUS": "B"})

    first = cap("pack_first", 20)
    rest = [[cap(f"pack_{index}", side)] for index, side in enumerate((12, 9, 9, 6, 5))]
    plan = {"A": [([[first]], [[cap("pack_left", 10)]], [[cap("pack_right", 10)]])], "B": [([[cap("pack_b", 30)]], [], [])], "rest": rest, "hole": 22.0}
    items = floorplan.shelves(plan, kit)
    boxes = [(row, child.bbox().transformed(trans)) for row, child, nets, trans in items]
    assert len(boxes) == 9
    for index, (row, box) in enumerate(boxes):
        for other_row, other in boxes[index + 1 :]:
            # row B moves up past the channel later, so only cells of one row can meet
            assert other_row != row or (box & other).empty() or (box & other).area() < 1e-9, f"{box} overlaps {other}"
        if row == "A" and box.top < -1e-6:  # behind the first shelf, so never behind the hole
            assert box.right <= -11.0 + 1e-6 or box.left >= 11.0 - 1e-6
    # row A stays below the channel's edge and row B above it
    assert all(box.top <= 1e-6 for row, box in boxes if row == "A") and all(box.bottom >= -1e-6 for row, box in boxes if row == "B")


def blank(kit, name, width, height):
    comp = kusp.component.Component(name, kit)
    comp.rect("Metal1", (0.0, 0.0, width, height))
    return (comp, {})


def depth_of(items):
    """Row B's top less row A's bottom, with row B not yet moved past the channel."""
    boxes = [(row, child.bbox().transformed(trans)) for row, child, nets, trans in items]
    return max(box.top for row, box in boxes if row == "B") - min(box.bottom for row, box in boxes if row == "A")


def test_cells_of_one_column_keep_the_ring_gap_and_a_capacitor_the_wider_gap(kit):
    rings = [blank(kit, f"gap_ring_{index}", 6.0, 4.0) for index in range(3)]
    cap = (kusp.prims.capacitor(w="5u", l="5u", name="gap_cap", kit=kit), {"PLUS": "A", "MINUS": "B"})
    plan = {"A": [([[rings[0], rings[1]]], [], [])], "B": [([[rings[2], cap]], [], [])]}
    boxes = {child.name: child.bbox().transformed(trans) for row, child, nets, trans in floorplan.shelves(plan, kit)}
    assert boxes["gap_ring_0"].bottom - boxes["gap_ring_1"].top == pytest.approx(floorplan.RING_GAP_UM)
    assert boxes["gap_cap"].bottom - boxes["gap_ring_2"].top == pytest.approx(floorplan.STACK_GAP_UM)
    assert floorplan.RING_GAP_UM < floorplan.STACK_GAP_UM


@pytest.mark.parametrize("swap", [False, True])
def test_the_shallowest_of_the_packing_orders_stands_in_either_order(kit, monkeypatch, swap):
    # Packed largest first, these four end 31 um deep over both rows; deepest first, 37 um.
    sizes = [(6.0, 14.0), (4.0, 8.0), (4.0, 10.0), (10.0, 10.0)]
    largest, deepest = floorplan.PACK_ORDERS[0], floorplan.PACK_ORDERS[1]

    def plan(tag):
        rest = [[blank(kit, f"order_{tag}_{index}", *size)] for index, size in enumerate(sizes)]
        return {"A": [([[blank(kit, f"order_{tag}_a", 30.0, 6.0)]], [], [])], "B": [([[blank(kit, f"order_{tag}_b", 30.0, 2.0)]], [], [])], "rest": rest}

    depths = {}
    for name, order in (("largest", largest), ("deepest", deepest)):
        monkeypatch.setattr(floorplan, "PACK_ORDERS", (order,))
        depths[name] = depth_of(floorplan.shelves(plan(f"{name}_{swap}"), kit))
    assert depths == pytest.approx({"largest": 31.0, "deepest": 37.0})
    monkeypatch.setattr(floorplan, "PACK_ORDERS", (deepest, largest) if swap else (largest, deepest))
    assert depth_of(floorplan.shelves(plan(f"both_{swap}"), kit)) == pytest.approx(31.0)


def test_a_terminal_on_one_net_in_every_device_leaves_the_ring_once(kit):
    switches = [Element(f"XS{index}", ["TP", f"T{index}", f"D{index}", "VSS"], "sg13_lv_nmos", {"w": "2u", "l": "0.13u", "ng": "1"}) for index in range(3)]
    ring, nets = floorplan.device_ring(switches, kit, "join_case")
    assert nets["J_D"] == "TP" and not any(key.endswith("_D") and key != "J_D" for key in nets)
    assert {nets[f"{index}_G"] for index in range(3)} == {"T0", "T1", "T2"}
    # a terminal whose nets differ is not joined
    assert "J_S" not in nets and "J_G" not in nets
