import tomllib
from pathlib import Path

import klayout.db as db

from .. import kit as kitmod
from ..component import Component, Port
from ..prims import capacitor, diff_pair, guard_ring, route

SIZING = Path(__file__).resolve().parents[2] / "sizing" / "mixer.toml"


def sizing(path=SIZING):
    """The committed result of 'kusp size mixer'."""
    return tomllib.loads(Path(path).read_text())


def device_size(part, path=SIZING):
    """A sized device as the mixer's schematic draws it: the sizing's values, redrawn by the
    circuit's own section where it has one (the quad is drawn at twice the model's width)."""
    from .mixer import defaults

    values = defaults(path)[part]
    return {"w": values["w"], "l": values["l"], "nf": values["nf"]}

ROW_GAP = 1.0
STRAP_WIDTH = 0.4


def join_rings(comp, lower, upper):
    """Metal1 at both outer edges of the narrower ring from the lower ring's top into the upper
    ring's bottom."""
    left, right = max(lower.left, upper.left), min(lower.right, upper.right)
    for x0, x1 in ((left, left + 1.0), (right - 1.0, right)):
        comp.rect("Metal1", (x0, lower.top - 0.5, x1, upper.bottom + 0.5))


def gm_ds(strong=None, weak=None, name="gm_ds", kit=None):
    """Both sides of the derivative-superposition transconductor.

    The strong devices (MS) form one ABBA pair and the weak devices (MW) another, each with
    one dummy at each end and its own ptap ring. The drains of MS and MW are tied on each
    side (TP, TN) and every gate is its own port, since each device is biased on its own.
    Sources and bulk are VSS.
    """
    kit = kit or kitmod.get()
    strong = dict(device_size("strong"), **(strong or {}))
    weak = dict(device_size("weak"), **(weak or {}))
    sides = {"DA": "TP", "DB": "TN", "S": "VSS", "B": "VSS"}
    pair_strong = diff_pair(**strong, pattern="ABBA", dummies=1, nets=dict(sides, GA="GSP", GB="GSN"), name=f"{name}_ms", kit=kit, two_cuts=("S", "DA", "DB"))
    pair_weak = diff_pair(**weak, pattern="ABBA", dummies=1, nets=dict(sides, GA="GWP", GB="GWN"), name=f"{name}_mw", kit=kit, two_cuts=("S", "DA", "DB"))
    ring_strong = guard_ring(pair_strong, kind="ptap", name=f"{name}_ms_ring", kit=kit)
    ring_weak = guard_ring(pair_weak, kind="ptap", name=f"{name}_mw_ring", kit=kit)

    comp = Component(name, kit)
    trans_strong, trans_weak = route.column(comp, [ring_strong, ring_weak], ROW_GAP)
    strong_ports = {net: port.moved(trans_strong) for net, port in ring_strong.ports.items()}
    weak_ports = {net: port.moved(trans_weak) for net, port in ring_weak.ports.items()}

    # DRAINS TIED PER SIDE
    tracks = {net: [strong_ports[net].box, weak_ports[net].box] for net in ("TP", "TN")}
    span_left = max(box.left for box in tracks["TP"] + tracks["TN"])
    span_right = min(box.right for box in tracks["TP"] + tracks["TN"])
    inset = 2 * STRAP_WIDTH
    straps = {
        "TP": route.riser(comp, span_left + inset, tracks["TP"], STRAP_WIDTH),
        "TN": route.riser(comp, span_right - inset, tracks["TN"], STRAP_WIDTH),
    }

    # RINGS JOINED ON METAL1
    top_ring = ring_weak.info["ring_outer"].transformed(trans_weak)
    join_rings(comp, ring_strong.info["ring_outer"].transformed(trans_strong), top_ring)

    for net in ("TP", "TN"):
        comp.add_port(net, "Metal3", straps[net])
    for net in ("GSP", "GSN"):
        comp.ports[net] = strong_ports[net]
    for net in ("GWP", "GWN"):
        comp.ports[net] = weak_ports[net]
    comp.ports["VSS"] = strong_ports["VSS"]
    comp.add_instance("XMS", ring_strong, list(ring_strong.ports))
    comp.add_instance("XMW", ring_weak, list(ring_weak.ports))
    sources = [ring.info["tracks"]["below"]["VSS"].transformed(trans) for ring, trans in ((ring_strong, trans_strong), (ring_weak, trans_weak))]
    comp.info.update(strong=strong, weak=weak, top_ring=top_ring, sources=sources)
    return comp


def quad(switch=None, name="quad", kit=None):
    """The four switches of the Gilbert quad, cross-coupled, in one ptap ring.

    Each tail node (TP, TN) feeds one ABBA pair with one dummy at each end; the pairs are
    stacked, and the IF and LO nets are joined across them on Metal3 so that IFP collects
    the LOP device of TP and the LON device of TN.
    """
    kit = kit or kitmod.get()
    switch = dict(device_size("quad"), **(switch or {}))
    outputs = {"DA": "IFP", "DB": "IFN", "B": "VSS"}
    pair_p = diff_pair(**switch, pattern="ABBA", dummies=1, nets=dict(outputs, S="TP", GA="LOP", GB="LON"), name=f"{name}_p", kit=kit, two_cuts=("S", "B"))
    pair_n = diff_pair(**switch, pattern="ABBA", dummies=1, nets=dict(outputs, S="TN", GA="LON", GB="LOP"), name=f"{name}_n", kit=kit, two_cuts=("S", "B"))

    core = Component(f"{name}_core", kit)
    trans_n, trans_p = route.column(core, [pair_n, pair_p], ROW_GAP)
    ports_p = {net: port.moved(trans_p) for net, port in pair_p.ports.items() if port.box is not None}
    ports_n = {net: port.moved(trans_n) for net, port in pair_n.ports.items() if port.box is not None}
    span_left = max(ports_p["IFP"].box.left, ports_n["IFP"].box.left)
    span_right = min(ports_p["IFP"].box.right, ports_n["IFP"].box.right)
    pitch = 3 * STRAP_WIDTH
    strap_x = {
        "IFP": span_left + pitch,
        "LOP": span_left + 2 * pitch,
        "LON": span_right - 2 * pitch,
        "IFN": span_right - pitch,
    }
    straps = {net: route.riser(core, x, [ports_p[net].box, ports_n[net].box], STRAP_WIDTH) for net, x in strap_x.items()}
    core.ports["TP"] = ports_p["TP"]
    core.ports["TN"] = ports_n["TN"]
    for net in ("LOP", "LON", "IFP", "IFN"):
        core.add_port(net, "Metal3", straps[net])
    core.ports["VSS"] = Port("VSS", None, None)
    for child, trans in ((pair_p, trans_p), (pair_n, trans_n)):
        core.rails += [(net, layer, box.transformed(trans)) for net, layer, box in child.rails]
    core.add_instance("XP", pair_p, ["IFP", "IFN", "LOP", "LON", "TP", "VSS"])
    core.add_instance("XN", pair_n, ["IFP", "IFN", "LON", "LOP", "TN", "VSS"])
    core.info.update(kind="nmos", bulk="VSS")

    comp = guard_ring(core, kind="ptap", name=name, kit=kit)
    comp.info.update(switch=switch)
    return comp



CAP_GAP = 2.0  # between a coupling capacitor and the transconductor's ring
TAIL_X = 2.0  # the tail straps either side of the axis, clear of the quad's Metal3 straps
PAD = 0.4
TOP_STRAP = 2.0  # TopMetal1 between the top plates of one side
WIDE_SPACE = 0.03  # more than Mn_b beside a line wider than 0.39 um
TAIL_OUTER = 3.8  # the tail straps' outer edge, 0.215 um from the quad's LO risers
TAIL_VIAS = 1.0  # the Via4 arrays at each end of a tail strap


def rf_core(transconductor, switches, strong_ff=None, weak_ff=None, name="rf_core", kit=None):
    """The mixer's RF path: the transconductor under the quad, and the four coupling capacitors
    beside the transconductor, the P side's on the left and the N side's on the right.

    The tails rise from the transconductor's Metal3 straps to the quad's Metal2 tracks on Metal4,
    both to the same height so that TP and TN carry the same wiring. Each gate track meets its
    capacitor's bottom plate on Metal5 at the track's outer end, and the top plates of one side
    are joined on TopMetal1 into RFP or RFN. The quad's LO gates are the mixer's GLP and GLN.
    """
    from .mixer import cmim_side

    kit = kit or kitmod.get()
    coupling = sizing()["circuit"]["coupling"]
    strong_side = f"{cmim_side(strong_ff or coupling['strong_ff']):g}u"
    weak_side = f"{cmim_side(weak_ff or coupling['weak_ff']):g}u"
    strong_cap = capacitor(w=strong_side, l=strong_side, name=f"{name}_cs", kit=kit)
    weak_cap = capacitor(w=weak_side, l=weak_side, name=f"{name}_cw", kit=kit)

    comp = Component(name, kit)
    lower, upper = route.column(comp, [transconductor, switches], ROW_GAP)
    gm = {net: port.moved(lower) for net, port in transconductor.ports.items()}
    quad_ports = {net: port.moved(upper) for net, port in switches.ports.items()}
    gm_box = transconductor.bbox().transformed(lower)
    quad_box = switches.bbox().transformed(upper)

    # RINGS JOINED ON METAL1
    join_rings(comp, transconductor.info["top_ring"].transformed(lower), quad_box)

    # TAILS ON METAL4 AND METAL5
    # Each tail is a strap on both metals from its inner edge at TAIL_X - PAD / 2 out to
    # TAIL_OUTER, clear of the quad's LO risers, with via arrays at both ends.
    start = kit.snap(min(gm["TP"].box.top, gm["TN"].box.top) - 2 * PAD)
    top = kit.snap(max(quad_ports["TP"].box.top, quad_ports["TN"].box.top))
    tails = {}
    for net, sign in (("TP", -1), ("TN", 1)):
        strap = gm[net].box
        inner, outer = sign * (TAIL_X - PAD / 2), sign * TAIL_OUTER
        left, right = min(inner, outer), max(inner, outer)
        # The riser lands through two cuts, one over the other.
        land = max(PAD, route.two_cut_width(kit, "Via3"))
        route.via_stack(comp, "Metal3", "Metal4", db.DBox(strap.left, start, strap.right, start + land))
        comp.rect("Metal4", (min(strap.left, left), start, max(strap.right, right), start + land))
        tails[net] = comp.rect("Metal4", (left, start, right, top))
        comp.rect("Metal5", (left, start, right, top))
        for low, high in ((start, start + TAIL_VIAS), (top - TAIL_VIAS, top)):
            route.via(comp, "Via4", db.DBox(left, low, right, high))
        track = quad_ports[net].box
        route.via_stack(comp, "Metal2", "Metal4", db.DBox(left, track.bottom, right, track.top))

    # COUPLING CAPACITORS
    gates = {key: gm[key].box for key in ("GSP", "GSN", "GWP", "GWN")}
    weak_y = kit.snap(min(gates["GWP"].bottom, gates["GWN"].bottom) - 0.2)
    tops = {}
    plates = {}
    for side in ("P", "N"):
        tops[side] = []
        for kind, cap, y in (("S", strong_cap, gm_box.bottom), ("W", weak_cap, weak_y)):
            box = cap.bbox()
            x = gm_box.left - CAP_GAP - box.right if side == "P" else gm_box.right + CAP_GAP - box.left
            trans = comp.place(cap, kit.snap(x), kit.snap(y - box.bottom))
            plate = cap.ports["MINUS"].box.transformed(trans)
            plates[f"G{kind}{side}"] = plate
            tops[side].append(cap.ports["PLUS"].box.transformed(trans))
            track = gates[f"G{kind}{side}"]
            if side == "P":
                landing = db.DBox(track.left, track.bottom, track.left + PAD, track.top)
                comp.rect("Metal5", (plate.right - PAD, track.bottom, landing.right, track.top))
            else:
                landing = db.DBox(track.right - PAD, track.bottom, track.right, track.top)
                comp.rect("Metal5", (landing.left, track.bottom, plate.left + PAD, track.top))
            route.via_stack(comp, "Metal2", "Metal5", landing)

    # RF INPUTS ON TOPMETAL1
    # The N side's x, negated for the P side, so that rounding cannot part the two.
    inputs = {}
    right = kit.snap(tops["N"][1].center().x)
    for side, (strong_top, weak_top) in tops.items():
        x = right if side == "N" else -right
        inputs[side] = comp.rect("TopMetal1", (x - TOP_STRAP / 2, strong_top.top - TOP_STRAP, x + TOP_STRAP / 2, weak_top.bottom + TOP_STRAP))

    comp.add_port("RFP", "TopMetal1", inputs["P"])
    comp.add_port("RFN", "TopMetal1", inputs["N"])
    for net, quad_net in (("GLP", "LOP"), ("GLN", "LON"), ("IFP", "IFP"), ("IFN", "IFN")):
        comp.ports[net] = quad_ports[quad_net].moved(db.DCplxTrans(), net)
    for net in ("GSP", "GSN", "GWP", "GWN"):
        comp.ports[net] = gm[net]
    for net in ("TP", "TN"):
        comp.add_port(net, "Metal4", tails[net])
    comp.ports["VSS"] = gm["VSS"]
    comp.add_instance("XGM", transconductor, list(transconductor.ports))
    quad_nets = {"LOP": "GLP", "LON": "GLN"}
    comp.add_instance("XQ", switches, [quad_nets.get(net, net) for net in switches.ports])
    comp.add_instance("XCSP", strong_cap, ["RFP", "GSP"])
    comp.add_instance("XCWP", weak_cap, ["RFP", "GWP"])
    comp.add_instance("XCSN", strong_cap, ["RFN", "GSN"])
    comp.add_instance("XCWN", weak_cap, ["RFN", "GWN"])
    # The quad ring's top bar, on the side away from the transconductor.
    outer, inner = (switches.info[key].transformed(upper) for key in ("ring_outer", "ring_inner"))
    vss_bar = db.DBox(outer.left + 1.0, inner.top + 0.2, outer.right - 1.0, outer.top - 0.2)

    # VSS STRAP
    # The MS and MW currents leave on a Metal4 strap between the tails, from the transconductor
    # ring's bar under the MS sources to the quad ring's top bar, each end a via array, with
    # via arrays down to the MS and MW source tracks where it crosses them.
    half = kit.snap(TAIL_X - PAD / 2 - kit.rule("Mn_b") - WIDE_SPACE)
    bottom = gm["VSS"].box
    route.via_stack(comp, "Metal1", "Metal4", db.DBox(-half, bottom.bottom, half, bottom.top))
    route.via_stack(comp, "Metal1", "Metal4", db.DBox(-half, vss_bar.bottom, half, vss_bar.top))
    for track in transconductor.info["sources"]:
        track = track.transformed(lower)
        route.via_stack(comp, "Metal2", "Metal4", db.DBox(-half, track.bottom, half, track.top))
    vss_strap = comp.rect("Metal4", (-half, bottom.bottom, half, vss_bar.top))
    comp.info.update(strong_side=strong_side, weak_side=weak_side, plates=plates, vss_bar=vss_bar, vss_strap=vss_strap)
    return comp
