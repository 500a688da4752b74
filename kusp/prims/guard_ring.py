import klayout.db as db

from .. import kit as kitmod
from ..component import Component, Port
from ..kit import format_um, parse_um
from . import route

KINDS = {"ptap": ("ptap1", "nmos", "VSS"), "ntap": ("ntap1", "pmos", "VDD")}
PTAP_WIDTH = 1.0
MAX_MARGIN_UM = 20.0
LATCHUP_REACH_UM = 20.0  # LU.a and LU.b: every part of a device's diffusion this close to a tie
LATCHUP_RULES = {"ptap": "LU.b", "ntap": "LU.a"}


def guard_ring(child, kind="ptap", net=None, margin="0.6u", name=None, kit=None):
    """A closed ptap or ntap ring around a component, with its contacts and Metal1, as one net.

    The ring is drawn from the kit's ptap1 or ntap1 PCells as four bars under one Metal1
    loop. A ptap ring goes around nmos devices and an ntap ring (1 um wide, with NWell over
    everything inside) around pmos devices. net defaults to the child's bulk net. margin
    (0 to 20u) is the clear space between the child's extent and the ring. Both kinds have
    bars 1 um wide. Every Metal2 rail
    of the child on the ring's net is strapped to both side bars.
    """
    kit = kit or child.kit
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is not ptap or ntap")
    pcell_name, device_kind, default_net = KINDS[kind]
    child_kind = child.info.get("kind")
    if child_kind and child_kind != device_kind:
        raise ValueError(f"a {kind} ring ties {device_kind} devices, and {child.name} holds {child_kind}")
    gap = parse_um(margin, "margin")
    if gap < 0 or gap > MAX_MARGIN_UM:
        raise ValueError(f"margin {margin!r} is outside 0 to {MAX_MARGIN_UM:g} um")
    net = net or child.info.get("bulk") or default_net
    width = kit.rule("NBL_a") if kind == "ntap" else PTAP_WIDTH

    comp = Component(name or f"{child.name}_{kind}", kit, unique=name is None)
    comp.place(child)
    extent = child.bbox()
    inner = db.DBox(
        kit.snap(extent.left - gap), kit.snap(extent.bottom - gap), kit.snap(extent.right + gap), kit.snap(extent.top + gap)
    )
    outer = inner.enlarged(width, width)
    reach = farthest_from_ring(_activ_boxes(child), inner)
    if reach > LATCHUP_REACH_UM + 1e-9:
        raise ValueError(
            f"{child.name}: a device lies {reach:.2f} um inside its {kind} ring, past the {LATCHUP_REACH_UM:g} um of "
            f"{LATCHUP_RULES[kind]}; draw fewer rows or units, or narrower units, or split the array"
        )

    # BARS
    # The side bars stop one contact space short of the top and bottom bars, because the
    # PCell's contact margin at a bar end varies with its length; plain Activ bridges the gap.
    space = kit.rule("Cnt_b")
    bars = [
        (outer.left, outer.bottom, outer.width(), width),
        (outer.left, inner.top, outer.width(), width),
        (outer.left, inner.bottom + space, width, inner.height() - 2 * space),
        (inner.right, inner.bottom + space, width, inner.height() - 2 * space),
    ]
    inset = None
    for x, y, w, h in bars:
        bar = kit.pcell(comp.layout, pcell_name, {"w": format_um(w), "l": format_um(h)})
        comp.cell.insert(db.DCellInstArray(bar.cell_index(), db.DCplxTrans(1.0, 0.0, False, x, y)))
        bar_inset = _metal_inset(comp, bar)
        inset = bar_inset if inset is None else min(inset, bar_inset)
    implant = _margin(comp, bar, "pSD")
    for x in (outer.left, inner.right):
        for y0, y1 in ((inner.bottom, inner.bottom + space), (inner.top - space, inner.top)):
            comp.rect("Activ", (x, y0, x + width, y1))
            if kind == "ptap":
                comp.rect("pSD", (x - implant, y0, x + width + implant, y1))
    loop = [
        db.DBox(outer.left + inset, outer.bottom + inset, outer.right - inset, inner.bottom - inset),
        db.DBox(outer.left + inset, inner.top + inset, outer.right - inset, outer.top - inset),
        db.DBox(outer.left + inset, outer.bottom + inset, inner.left - inset, outer.top - inset),
        db.DBox(inner.right + inset, outer.bottom + inset, outer.right - inset, outer.top - inset),
    ]
    for box in loop:
        comp.rect("Metal1", box)
    if kind == "ntap":
        comp.rect("NWell", outer.enlarged(kit.rule("NW_e"), kit.rule("NW_e")))

    # RAILS TO RING
    for rail_net, layer, box in child.rails:
        if rail_net != net or layer != "Metal2":
            continue
        left, right = loop[2], loop[3]
        comp.rect("Metal2", (left.left, box.bottom, right.right, box.top))
        for side in (left, right):
            route.via(comp, "Via1", db.DBox(side.left, box.bottom, side.right, box.top))

    # PORTS AND NETLIST
    for port_name, port in child.ports.items():
        comp.ports[port_name] = port.moved(db.DCplxTrans())
    comp.ports[net] = Port(net, "Metal1", loop[0])
    comp.add_instance("X" + child.name, child, list(child.ports))
    comp.rails = [(n, layer, box) for n, layer, box in child.rails]
    comp.info.update(child.info)
    comp.info.update(ring_kind=kind, ring_net=net, ring_inner=inner, ring_outer=outer, ring_child=child.name)
    comp.ring = kind
    return comp


def _margin(comp, bar, layer):
    """How far a bar's implant reaches past its Activ, so that a bridge matches it."""
    activ = db.DBox()
    other = db.DBox()
    for item in bar.begin_shapes_rec(comp.layer("Activ")):
        activ += item.shape().dbbox()
    for item in bar.begin_shapes_rec(comp.layer(layer)):
        other += item.shape().dbbox()
    if other.empty():
        return 0.0
    return round(activ.left - other.left, 6)


def _metal_inset(comp, bar):
    activ = db.DBox()
    metal = db.DBox()
    for item in bar.begin_shapes_rec(comp.layer("Activ")):
        activ += item.shape().dbbox()
    for item in bar.begin_shapes_rec(comp.layer("Metal1")):
        metal += item.shape().dbbox()
    if activ.empty() or metal.empty():
        raise kitmod.KitError(f"{bar.name} drew no Activ or no Metal1")
    return round(min(metal.left - activ.left, metal.bottom - activ.bottom, activ.right - metal.right, activ.top - metal.top), 6)


def farthest_from_ring(boxes, inner):
    """The largest distance from any point of the boxes to the nearest side of the ring's inner edge."""
    centre = inner.center()
    farthest = 0.0
    for box in boxes:
        x = min(max(centre.x, box.left), box.right)
        y = min(max(centre.y, box.bottom), box.top)
        farthest = max(farthest, min(x - inner.left, inner.right - x, y - inner.bottom, inner.top - y))
    return farthest


def _activ_boxes(child):
    index = child.layer("Activ")
    return [item.shape().dbbox().transformed(item.dtrans()) for item in child.cell.begin_shapes_rec(index)]
