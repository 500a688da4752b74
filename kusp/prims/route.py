import math

import klayout.db as db

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# rule names per via layer: size, space in a large array, lower and upper metal endcap enclosure
VIA_RULES = {
    "Via1": ("V1_a", "V1_b1", "V1_c1", "Mn_c1"),
    "Via2": ("Vn_a", "Vn_b1", "Vn_c1", "Mn_c1"),
    "Via3": ("Vn_a", "Vn_b1", "Vn_c1", "Mn_c1"),
    "Via4": ("Vn_a", "Vn_b1", "Vn_c1", "Mn_c1"),
    "TopVia1": ("TV1_a", "TV1_b", "TV1_c", "TM1_c"),
    "TopVia2": ("TV2_a", "TV2_b", "TV2_c", "TM2_c"),
}
# The space of an array of at most three rows or at most three columns (V1.b and Vn.b); the
# large array's space (V1.b1, Vn.b1) holds only where both exceed three.
SMALL_ARRAY_SPACE = {"Via1": "V1_b", "Via2": "Vn_b", "Via3": "Vn_b", "Via4": "Vn_b"}
SMALL_ARRAY_MOST = 3


def metal_index(name):
    try:
        return METALS.index(name)
    except ValueError:
        raise ValueError(f"{name} is not a metal layer (one of {', '.join(METALS)})") from None


def _grid(kit, value, up=False):
    step = kit.grid
    count = math.ceil(value / step - 1e-6) if up else round(value / step)
    return round(count * step, 6)


def cut_array(comp, layer, box, size, space, margin):
    """Fill box with square cuts of the given size and space, kept margin inside its edges."""
    kit = comp.kit
    box = db.DBox(*box) if not isinstance(box, db.DBox) else box
    inner_w = box.width() - 2 * margin
    inner_h = box.height() - 2 * margin
    if inner_w < size - 1e-9 or inner_h < size - 1e-9:
        raise ValueError(f"{comp.name}: {box} is too small for a {layer} cut")
    # The allowance goes in before the floor: a box whose width comes out a hair short of an
    # exact fit would otherwise lose a cut.
    columns = 1 + math.floor((inner_w - size) / (size + space) + 1e-6)
    rows = 1 + math.floor((inner_h - size) / (size + space) + 1e-6)
    span_w = columns * size + (columns - 1) * space
    span_h = rows * size + (rows - 1) * space
    x0 = _grid(kit, box.left + (box.width() - span_w) / 2)
    y0 = _grid(kit, box.bottom + (box.height() - span_h) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            comp.rect(layer, db.DBox(x, y, x + size, y + size))
    return columns * rows


def contacts(comp, box):
    """Contacts filling box, which must lie on Activ or GatPoly and under Metal1."""
    kit = comp.kit
    return cut_array(comp, "Cont", box, kit.rule("Cnt_a"), kit.rule("Cnt_b1"), 0.0)


def via(comp, name, box):
    """A via array between two adjacent metals, filling box with the larger endcap enclosure on every side."""
    kit = comp.kit
    size, space, lower, upper = (kit.rule(rule) for rule in VIA_RULES[name])
    margin = max(lower, upper)
    if name in SMALL_ARRAY_SPACE:
        box = db.DBox(*box) if not isinstance(box, db.DBox) else box
        small = kit.rule(SMALL_ARRAY_SPACE[name])
        counts = [1 + math.floor((side - 2 * margin - size) / (size + small) + 1e-6) for side in (box.width(), box.height())]
        if min(counts) <= SMALL_ARRAY_MOST:
            space = small
    return cut_array(comp, name, box, size, space, margin)


def two_cut_width(kit, name="Via1"):
    """The least width of metal on both levels that holds two cuts of a via layer side by side."""
    size = kit.rule(VIA_RULES[name][0])
    space = kit.rule(SMALL_ARRAY_SPACE.get(name, VIA_RULES[name][1]))
    margin = max(kit.rule(VIA_RULES[name][2]), kit.rule(VIA_RULES[name][3]))
    return _grid(kit, 2 * size + space + 2 * margin, up=True)


def via_stack(comp, bottom, top, box):
    """Metal on every level from bottom to top over box, joined by via arrays."""
    low, high = sorted((metal_index(bottom), metal_index(top)))
    box = db.DBox(*box) if not isinstance(box, db.DBox) else box
    for level in range(low, high + 1):
        comp.rect(METALS[level], box)
    for level in range(low, high):
        via(comp, VIAS[level], box)
    return box


def min_via_pad(kit, name="Via1"):
    """Edge of the smallest square metal pad that holds one via of this layer."""
    size, _, lower, upper = (kit.rule(rule) for rule in VIA_RULES[name])
    return _grid(kit, size + 2 * max(lower, upper), up=True)


def strap(comp, layer, x0, y0, x1, y1):
    box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    comp.rect(layer, box)
    return box


def column(parent, children, gap):
    """Place children bottom to top, centred on x = 0 and gap apart; return their transformations."""
    kit = parent.kit
    placed = []
    y = 0.0
    for child in children:
        extent = child.bbox()
        x = kit.snap(-(extent.left + extent.right) / 2)
        trans = parent.place(child, x, kit.snap(y - extent.bottom))
        placed.append(trans)
        y = kit.snap(y + extent.height() + gap)
    return placed


def riser(comp, x, tracks, width=0.4, layer="Metal3"):
    """A vertical strap at x joining horizontal Metal2 tracks through via stacks; returns its box."""
    kit = comp.kit
    x0, x1 = kit.snap(x - width / 2), kit.snap(x + width / 2)
    for track in tracks:
        if x0 < track.left or x1 > track.right:
            raise ValueError(f"{comp.name}: strap at x={x:g} misses the track {track}")
    bottom = min(track.bottom for track in tracks)
    top = max(track.top for track in tracks)
    strap_box = comp.rect(layer, db.DBox(x0, bottom, x1, top))
    for track in tracks:
        via_stack(comp, "Metal2", layer, db.DBox(x0, track.bottom, x1, track.top))
    return strap_box
