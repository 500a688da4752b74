import klayout.db as db

from .. import kit as kitmod
from ..component import Component
from ..kit import format_um
from .device import _check_count, _tag, check_size
from . import route

MODEL = "rppd"
MAX_WIDTH_UM = 10.0
MAX_LENGTH_UM = 100.0
MAX_SEGMENTS = 16
MAX_DUMMIES = 2
GAP_UM = 1.0  # between the bodies of neighbouring segments
CONNECTIONS = ("series", "parallel")


def resistor(w="0.5u", l="10u", segments=1, connection="series", dummies=1, name=None, kit=None):
    """An rppd resistor of segments drawn side by side from the kit's PCell, joined in series
    or in parallel, with dummy segments at both ends, ports PLUS, MINUS and the bulk B.

    w (0.5u to 10u) and l (0.5u to 100u, one segment's body) lie on the kit's 5 nm grid; segments
    runs from 1 to 16, dummies from 0 to 2 at each end. In series the segments are joined
    alternately at their top and bottom ends, PLUS at the first's bottom; in parallel one
    Metal1 bar joins the bottoms (PLUS) and one the tops (MINUS). A dummy's two ends are joined
    by Metal1 over its body, so that it is one shorted device. The bulk (the substrate under
    the body) has no pin until a ptap ring is drawn around the resistor.
    """
    kit = kit or kitmod.get()
    width = check_size(kit, w, "w", kit.rule("Rppd_a"), MAX_WIDTH_UM)
    length = check_size(kit, l, "l", kit.rule("Rppd_e"), MAX_LENGTH_UM)
    segments = _check_count(segments, "segments", 1, MAX_SEGMENTS)
    dummies = _check_count(dummies, "dummies", 0, MAX_DUMMIES)
    if connection not in CONNECTIONS:
        raise ValueError(f"connection {connection!r} is not series or parallel")
    unique = name is None
    name = name or f"rppd_w{_tag(width)}_l{_tag(length)}_{connection[0]}{segments}"

    comp = Component(name, kit, unique=unique)
    params = {"w": format_um(width), "l": format_um(length)}
    pads = []  # (bottom pad, top pad) of every segment, dummies included, left to right
    pitch = None
    for index in range(segments + 2 * dummies):
        pcell = kit.pcell(comp.layout, MODEL, params)
        pitch = pitch or kit.snap_up(width + GAP_UM)
        trans = db.DCplxTrans(1.0, 0.0, False, index * pitch, 0.0)
        comp.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        metal = sorted(
            (trans * item.shape().dbbox().transformed(item.dtrans()) for item in pcell.begin_shapes_rec(comp.layer("Metal1")) if item.shape().is_box()),
            key=lambda box: box.bottom,
        )
        if len(metal) != 2:
            raise kitmod.KitError(f"the {MODEL} PCell with {params} drew {len(metal)} Metal1 pads, not 2")
        pads.append((metal[0], metal[1]))

    # Each end pad of an active segment reaches outward, away from the body, to the height of
    # two Via1 cuts one over the other, so that a current-carrying line can land on a terminal
    # through two cuts.
    tall = route.two_cut_width(kit, "Via1")
    for index in range(dummies, dummies + segments):
        bottom, top = pads[index]
        if bottom.height() < tall:
            bottom = db.DBox(bottom.left, bottom.top - tall, bottom.right, bottom.top)
            comp.rect("Metal1", bottom)
        if top.height() < tall:
            top = db.DBox(top.left, top.bottom, top.right, top.bottom + tall)
            comp.rect("Metal1", top)
        pads[index] = (bottom, top)
    active = pads[dummies : dummies + segments]
    for bottom, top in pads[:dummies] + pads[dummies + segments :]:
        comp.rect("Metal1", (bottom.left, bottom.bottom, bottom.right, top.top))

    nets = []
    if connection == "series":
        for index in range(segments - 1):
            end = 0 if index % 2 else 1  # join the tops first
            left, right = active[index][end], active[index + 1][end]
            comp.rect("Metal1", (left.left, left.bottom, right.right, left.top))
        last_end = 1 if segments % 2 else 0
        comp.add_port("PLUS", "Metal1", active[0][0])
        comp.add_port("MINUS", "Metal1", active[-1][last_end])
        comp.add_port("B", None, None)
        names = ["PLUS"] + [f"n{index}" for index in range(1, segments)] + ["MINUS"]
        for index in range(segments):
            first, second = names[index], names[index + 1]
            if index % 2:  # a segment entered at its top runs downwards
                first, second = second, first
            nets.append((first, second))
    else:
        for end in (0, 1):
            left, right = active[0][end], active[-1][end]
            comp.rect("Metal1", (left.left, left.bottom, right.right, left.top))
        comp.add_port("PLUS", "Metal1", db.DBox(active[0][0].left, active[0][0].bottom, active[-1][0].right, active[0][0].top))
        comp.add_port("MINUS", "Metal1", db.DBox(active[0][1].left, active[0][1].bottom, active[-1][1].right, active[0][1].top))
        comp.add_port("B", None, None)
        nets = [("PLUS", "MINUS")] * segments
    for index, (first, second) in enumerate(nets):
        comp.add_device(f"XR{index + 1}", [first, second, "B"], MODEL, w=params["w"], l=params["l"])
    comp.info.update(bulk="B", resistor=dict(w=width, l=length, segments=segments, connection=connection, dummies=dummies))
    return comp
