import tomllib
from pathlib import Path

from .. import kit as kitmod
from ..component import Component, Port
from ..prims import diff_pair, guard_ring, route

SIZING = Path(__file__).resolve().parents[2] / "sizing" / "mixer.toml"


def sizing(path=SIZING):
    """The committed result of 'kusp size mixer'."""
    return tomllib.loads(Path(path).read_text())


def device_size(part, path=SIZING):
    values = sizing(path)[part]
    return {"w": values["w"], "l": values["l"], "nf": values["nf"]}

ROW_GAP = 1.0
STRAP_WIDTH = 0.4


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
    pair_strong = diff_pair(**strong, pattern="ABBA", dummies=1, nets=dict(sides, GA="GSP", GB="GSN"), name=f"{name}_ms", kit=kit)
    pair_weak = diff_pair(**weak, pattern="ABBA", dummies=1, nets=dict(sides, GA="GWP", GB="GWN"), name=f"{name}_mw", kit=kit)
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
    lower = ring_strong.info["ring_outer"].transformed(trans_strong)
    upper = ring_weak.info["ring_outer"].transformed(trans_weak)
    for x0, x1 in ((upper.left, upper.left + 1.0), (upper.right - 1.0, upper.right)):
        comp.rect("Metal1", (x0, lower.top - 0.5, x1, upper.bottom + 0.5))

    for net in ("TP", "TN"):
        comp.add_port(net, "Metal3", straps[net])
    for net in ("GSP", "GSN"):
        comp.ports[net] = strong_ports[net]
    for net in ("GWP", "GWN"):
        comp.ports[net] = weak_ports[net]
    comp.ports["VSS"] = strong_ports["VSS"]
    comp.add_instance("XMS", ring_strong, list(ring_strong.ports))
    comp.add_instance("XMW", ring_weak, list(ring_weak.ports))
    comp.info.update(strong=strong, weak=weak)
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
    pair_p = diff_pair(**switch, pattern="ABBA", dummies=1, nets=dict(outputs, S="TP", GA="LOP", GB="LON"), name=f"{name}_p", kit=kit)
    pair_n = diff_pair(**switch, pattern="ABBA", dummies=1, nets=dict(outputs, S="TN", GA="LON", GB="LOP"), name=f"{name}_n", kit=kit)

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
