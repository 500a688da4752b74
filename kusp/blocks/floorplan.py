"""The mixer drawn whole, in a floorplan symmetric about a vertical axis.

The RF path (rf_core: the transconductor under the quad, with the coupling capacitors beside
it) stands on the axis under the channel, the IF injection devices of both sides in one
common-centroid array over it. Every other element of one side has its mirror image on the
other side, the N side's drawn as the P side's reflected, and the elements that both sides
share stand about the axis. Resistors of one width share a ring, their segments side by side
with a dummy segment at each end; small devices of one kind and one bulk share a ring.

Nets are joined as in the first floorplan (kusp.blocks.placed.route): a vertical Metal4 line a
net and cell into the channel, Metal5 trunks in it. Cells stand in columns, one behind another
away from the channel, and the lines of a farther cell cross the nearer ones on Metal4.
"""
import klayout.db as db

from .. import kit as kitmod
from ..component import Component, Port
from ..kit import format_um, parse_um
from ..prims import capacitor, common_centroid, device, guard_ring, resistor, route
from . import placed
from .gilbert_ds import WIDE_SPACE

COLUMN_GAP_UM = 2.5  # between neighbouring columns, as between the first floorplan's cells
PACK_STEP_UM = 0.5
# The orders in which the plan's rest is packed, each item where it adds least depth; the
# shallowest packing of them stands. Ties keep the plan's order.
PACK_ORDERS = (
    lambda item: -_width(item) * _height(item),  # largest first
    lambda item: -_height(item),  # deepest first
    lambda item: -_width(item),  # widest first
)
# Between cells of one column: next to a capacitor, whose landing lies 2 um off its plate, and
# between two other cells, as between columns.
STACK_GAP_UM = 4.0
RING_GAP_UM = COLUMN_GAP_UM
MAX_SEGMENT_UM = 20.0
INJECTION_ROWS = ("ABBAABBAABBA", "BAABBAABBAAB")  # 24 units of 8 fingers, 12 a side
INJECTION_FINGERS = 8
INJECTION_SOURCE_LINES = 6
INJECTION_DRAIN_LINES = 2
BLEED_SOURCE_LINES = 3
# Nets whose wiring capacitance costs gain or couples the LO: no trunk runs beside theirs.
QUIET = ("GSP", "GSN", "GWP", "GWN", "TP", "TN", "GLP", "GLN", "LOP", "LON")
# Of those, the nets whose lines keep two pitches from others (the tails leave the bleed and DAC
# devices, whose pins are too narrow for that).
HUSHED = ("GSP", "GSN", "GWP", "GWN", "GLP", "GLN", "LOP", "LON")
# The differential nets, whose P and N trunks share one track and layer where they do not meet.
PAIRS = (("GSP", "GSN"), ("GWP", "GWN"), ("TP", "TN"), ("GLP", "GLN"), ("LOP", "LON"), ("IFP", "IFN"))
# Wide trunks landed through two cuts, each supply's pin on the trunk of the row that draws most
# of its current: the RF path and the bleed for VSS and VDD, the injection array for VDDL.
SUPPLIES = {"VSS": "A", "VDD": "A", "VDDL": "B"}
# The IF nets are drawn as wide as the supplies, their pins on row A's trunks by the loads: the
# quad's current crosses them, and 0.3 um trunks took 26 to 30 mV of the quad's room at ss_hot
# (sizing report, wiring resistance of the drawn mixer).
WIDE = dict(SUPPLIES, IFP="A", IFN="A")
CORE_VSS_X = (-0.7, 0.0, 0.7)  # rf_core's VSS lines from the top of its strap, about the axis
RF_CORE = {"XMSP", "XMWP", "XMSN", "XMWN", "XCSP", "XCWP", "XCSN", "XCWN", "XQPP", "XQPN", "XQNP", "XQNN"}
INJECTION = ("XPIP", "XPIN")


class FloorplanError(ValueError):
    pass


# CELLS


def resistor_bank(groups, kit, name):
    """Resistors of one width side by side in one ptap ring, a shorted dummy segment at each end.

    groups lists (element, segments) or (element, segments, nets) where a chain of the
    schematic (several elements in series) is drawn as one resistor: nets then gives its two
    end nets. Ports are INDEX_PLUS and INDEX_MINUS for the resistor at INDEX, and B.
    """
    comp = Component(name, kit)
    widths = {parse_um(group[0].params["w"], "w") for group in groups}
    if len(widths) != 1:
        raise FloorplanError(f"{name}: resistors of widths {sorted(widths)} cannot share a bank")
    width = widths.pop()
    cores = []
    for index, group in enumerate(groups):
        element, segments = group[0], group[1]
        length = sum(parse_um(item.params["l"], "l") for item in (group[3] if len(group) > 3 else [element]))
        segment = round(round(length / segments / kit.grid) * kit.grid, 6)
        if segment > MAX_SEGMENT_UM + 1e-9 or abs(segment * segments - length) > 0.01 * length:
            raise FloorplanError(f"{element.name}: {segments} segments of {segment:g} um do not draw {length:g} um")
        core = resistor(w=format_um(width), l=format_um(segment), segments=segments, connection="series", dummies=0, name=f"{name}_{index}", kit=kit)
        cores.append((core, group[2] if len(group) > 2 else element.nets[:2]))
    longest = max(core.info["resistor"]["l"] for core, _ in cores)
    dummy = resistor(w=format_um(width), l=format_um(longest), segments=1, connection="series", dummies=0, name=f"{name}_dummy", kit=kit)
    pitch = kit.snap_up(width + 1.0)
    nets = {}
    x = 0.0
    for index, (core, core_nets) in enumerate([(dummy, None)] + cores + [(dummy, None)]):
        box = core.bbox()
        trans = comp.place(core, kit.snap(x), 0.0)
        if core_nets is None:
            plus, minus = core.ports["PLUS"].box.transformed(trans), core.ports["MINUS"].box.transformed(trans)
            comp.rect("Metal1", (plus.left, plus.bottom, plus.right, minus.top))
        else:
            key = index - 1
            for port, net in zip(("PLUS", "MINUS"), core_nets):
                comp.ports[f"{key}_{port}"] = core.ports[port].moved(trans, f"{key}_{port}")
                nets[f"{key}_{port}"] = net
            comp.add_instance(f"X{key}", core, [f"{key}_PLUS", f"{key}_MINUS", "B"])
        x += core.info["resistor"]["segments"] * pitch
    comp.add_port("B", None, None)
    comp.info.update(bulk="B")
    ring = guard_ring(comp, kind="ptap", name=f"{name}_ring", kit=kit)
    nets["B"] = "VSS"
    return ring, nets


def device_ring(elements, kit, name, spread=None):
    """Devices of one kind and one bulk side by side in one ring, in the order given. spread
    maps a net to a number of lines that leave its joined terminal, spread along it."""
    kind = elements[0].model.rsplit("_", 1)[1]
    comp = Component(name, kit)
    nets = {}
    x = 0.0
    for index, element in enumerate(elements):
        if element.model != elements[0].model or element.nets[3] != elements[0].nets[3]:
            raise FloorplanError(f"{name}: {element.name} differs in kind or bulk from {elements[0].name}")
        core = device(kind=kind, w=element.params["w"], l=element.params["l"], nf=int(element.params.get("ng", 1)), name=f"{name}_{element.name.lower()}", kit=kit, two_cuts=placed.carrying({"S": element.nets[2], "D": element.nets[0]}))
        box = core.bbox()
        trans = comp.place(core, kit.snap(x - box.left), kit.snap(-box.center().y))
        x += box.width() + placed.SHARED_GAP_UM
        for port, net in zip(("D", "G", "S"), element.nets[:3]):
            comp.ports[f"{index}_{port}"] = core.ports[port].moved(trans, f"{index}_{port}")
            nets[f"{index}_{port}"] = net
        comp.add_instance(f"X{index}", core, [f"{index}_D", f"{index}_G", f"{index}_S", "B"])
    # A terminal on one net in every device, on tracks at one height, is joined across the ring
    # on Metal2 and leaves it on one line (port J_D, J_G or J_S).
    for terminal in ("D", "G", "S") if len(elements) > 1 else ():
        keys = [f"{index}_{terminal}" for index in range(len(elements))]
        boxes = [comp.ports[key].box for key in keys]
        if len({nets[key] for key in keys}) == 1 and len({(round(box.bottom, 6), round(box.top, 6)) for box in boxes}) == 1:
            bar = comp.rect("Metal2", (min(box.left for box in boxes), boxes[0].bottom, max(box.right for box in boxes), boxes[0].top))
            comp.ports[f"J_{terminal}"] = Port(f"J_{terminal}", "Metal2", bar)
            net = nets[keys[0]]
            nets[f"J_{terminal}"] = net
            for key in keys:
                del nets[key]
            count = (spread or {}).get(net, 1)
            for index in range(1, count):
                span = bar.width() / count
                key = f"S{index}_{terminal}"
                comp.ports[key] = Port(key, "Metal2", db.DBox(bar.left + (index + 0.25) * span, bar.bottom, bar.left + (index + 0.75) * span, bar.top))
                nets[key] = net
    comp.add_port("B", None, None)
    comp.info.update(kind=kind, bulk="B")
    ring = guard_ring(comp, kind="ptap" if kind == "nmos" else "ntap", name=f"{name}_ring", kit=kit)
    nets["B"] = elements[0].nets[3]
    return ring, nets


def injection(elements, kit, name):
    """The IF injection devices of both sides as one common-centroid array in one ntap ring."""
    first, second = elements
    fingers = int(first.params["ng"])
    units = sum(row.count("A") for row in INJECTION_ROWS)
    if fingers != units * INJECTION_FINGERS or first.params != second.params or first.nets[1:] != second.nets[1:]:
        raise FloorplanError(f"{first.name} and {second.name} are not one pair of {units} units of {INJECTION_FINGERS} fingers")
    width = parse_um(first.params["w"], "w") / units
    drain_a, gate, source, bulk = first.nets
    nets = {"DA": drain_a, "DB": second.nets[0], "GA": gate, "GB": gate, "S": source, "B": bulk}
    core = common_centroid(w=format_um(width), l=first.params["l"], nf=INJECTION_FINGERS, rows=INJECTION_ROWS, dummies=1, kind="pmos", nets=nets, name=f"{name}_array", kit=kit, two_cuts=placed.carrying(nets))
    ring = guard_ring(core, kind="ntap", name=name, kit=kit)
    # The lines reach the first row's Metal2 tracks, which span the array, rather than the
    # Metal3 straps that join the rows at fixed places.
    first_row = next(element.child for element in core.elements if element.name == "XR0")
    for net in (drain_a, second.nets[0], gate):
        ring.ports[net] = first_row.ports[net]
    nets = {net: net for net in ring.ports}
    # The sources' and drains' DC currents leave the first row's tracks on lines spread along
    # them, the drains' beside the one line each that reaches the track anywhere.
    for net, count in ((source, INJECTION_SOURCE_LINES), (drain_a, INJECTION_DRAIN_LINES), (second.nets[0], INJECTION_DRAIN_LINES)):
        track = first_row.ports[net].box
        span = track.width() / count
        for index in range(count):
            left = track.left + index * span
            key = f"S{index}_{net}"
            ring.ports[key] = Port(key, first_row.ports[net].layer, db.DBox(left + 0.25 * span, track.bottom, left + 0.75 * span, track.top))
            nets[key] = net
    return ring, nets


def core_ports(core, kit):
    """rf_core with the pins that the channel's lines reach: the coupling capacitors' bottom
    plates for the gates, the tails' Metal4, the quad's IF and LO straps, and the quad ring's
    top bar for VSS. RF stays on its TopMetal1 straps, labelled in the top cell."""
    wrapper = Component(f"{core.name}_pins", kit)
    wrapper.place(core)
    for net in ("GSP", "GSN", "GWP", "GWN"):
        wrapper.ports[net] = Port(net, "Metal5", core.info["plates"][net])
    for net in ("TP", "TN", "GLP", "GLN", "IFP", "IFN", "RFP", "RFN"):
        wrapper.ports[net] = core.ports[net]
    strap = core.info["vss_strap"]
    for index, x in enumerate(CORE_VSS_X):
        wrapper.ports[f"S{index}_VSS"] = Port(f"S{index}_VSS", "Metal4", db.DBox(x - 0.45, strap.top - 1.0, x + 0.45, strap.top))
    wrapper.add_instance("XCORE", core, list(core.ports))
    wrapper.info.update(core.info)
    return wrapper


# FLOORPLAN


def _find(schematic, name):
    for element in schematic.elements:
        if element.name == name:
            return element
    raise FloorplanError(f"the schematic has no element {name}")


def _chain(schematic, prefix, tap):
    """A reference chain's resistors (PREFIX0, PREFIX1, ...) in order, and the number of them
    above its tap, read from the schematic."""
    chain = []
    while any(element.name == f"{prefix}{len(chain)}" for element in schematic.elements):
        chain.append(_find(schematic, f"{prefix}{len(chain)}"))
    above = next((index + 1 for index, element in enumerate(chain) if element.nets[1] == tap), None)
    if above is None or above == len(chain):
        raise FloorplanError(f"the schematic has no chain {prefix}0, {prefix}1, ... with the tap {tap} inside it")
    return chain, above


def mirror_name(key):
    """The N side's element for a P side's: XRBSP -> XRBSN, XPBP1 -> XPBN1, XNBSP0 -> XNBSN0."""
    for index in range(len(key) - 1, 0, -1):
        if key[index] == "P" and (index == len(key) - 1 or key[index + 1 :].isdigit()):
            return key[:index] + "N" + key[index + 1 :]
    raise FloorplanError(f"{key} names no P side element")


def _side_cells(schematic, kit, name, letter):
    """One side's cells, from the P side's element names, as the N side's where letter is N."""
    def find(key):
        return _find(schematic, key if letter == "P" else mirror_name(key))

    tag = f"{name}_{letter.lower()}"
    return {
        "bleed": device_ring([find(key) for key in ("XPBP", "XPBP2", "XPBP1", "XPBP0")], kit, f"{tag}_bleed", spread={"VDD": BLEED_SOURCE_LINES}),
        "dac": device_ring([find(key) for key in ("XNBSP2", "XNBSP1", "XNBSP0")], kit, f"{tag}_dac"),
        "gates": resistor_bank([(find("XRBWP"), 2), (find("XRBSP"), 1)], kit, f"{tag}_gates"),
        "bank": resistor_bank([(find("XRSP"), 5), (find("XRLBP"), 2)], kit, f"{tag}_bank"),
        "load": resistor_bank([(find("XRLDP"), 1)], kit, f"{tag}_load"),
        "los": _capacitor(find("XCLSP"), kit, f"{tag}_los"),
        "loh": _capacitor(find("XCLHP"), kit, f"{tag}_loh"),
    }


def _capacitor(element, kit, name):
    cap = capacitor(w=element.params["w"], l=element.params["l"], name=name, kit=kit)
    return cap, dict(zip(("PLUS", "MINUS"), element.nets))


SIDE = ("XPBP", "XPBP2", "XPBP1", "XPBP0", "XNBSP2", "XNBSP1", "XNBSP0", "XRSP", "XRLBP", "XRBWP", "XRBSP", "XCLSP", "XCLHP", "XRLDP")


def _centre_cells(schematic, kit, name):
    """The cells that both sides share: the reference chains' bank, the load and the replica
    resistors, the capacitors, and the bias, DAC, replica and amplifier devices."""
    find = lambda key: _find(schematic, key)  # noqa: E731
    chain, tail_top = _chain(schematic, "XRT", "VTREF")
    common, cm_top = _chain(schematic, "XRC", "VCMREF")
    cells = {
        "core": None,
        "inj": injection([find(key) for key in INJECTION], kit, f"{name}_inj"),
        "refs": resistor_bank(
            [
                (chain[0], tail_top, ("VDD", "VTREF"), chain[:tail_top]),
                (chain[tail_top], len(chain) - tail_top, ("VTREF", "VSS"), chain[tail_top:]),
                (common[0], cm_top, ("VDD", "VCMREF"), common[:cm_top]),
                (common[cm_top], len(common) - cm_top, ("VCMREF", "VSS"), common[cm_top:]),
            ],
            kit,
            f"{name}_refs",
        ),
        "replica_load": resistor_bank([(find("XRQRL"), 4)], kit, f"{name}_rql"),
        "ca1m": _capacitor(find("XCA1M"), kit, f"{name}_ca1m"),
        "clocm": _capacitor(find("XCLOCM"), kit, f"{name}_clocm"),
    }
    taken = set(SIDE) | {mirror_name(key) for key in SIDE} | RF_CORE | set(INJECTION)
    taken |= {"XRQRL", "XCA1M", "XCLOCM"} | {element.name for element in chain + common}
    rest = [element for element in schematic.elements if element.name not in taken]
    small = [element for element in rest if placed._small(element)]
    for element in rest:
        if element not in small:
            cells[element.name.lower()] = device_ring([element], kit, f"{name}_{element.name.lower()}")
    for index, (ring, nets) in enumerate(placed.shared_rings(small, kit)):
        cells[f"shared{index}"] = (ring, nets)
    return cells


def _gap(near, far):
    """The gap between two cells of one column, near the nearer to the channel."""
    return STACK_GAP_UM if "capacitor" in near.info or "capacitor" in far.info else RING_GAP_UM


def _stack(entries, row, x_centre, y_start, flip, kit):
    """Cells one behind another from the channel: their transformations about x_centre."""
    result = []
    y = y_start
    for index, (child, nets) in enumerate(entries):
        box = child.bbox()
        if flip:
            trans = db.DCplxTrans(1.0, 180.0, True, kit.snap(x_centre + box.center().x), 0.0)
        else:
            trans = db.DCplxTrans(1.0, 0.0, False, kit.snap(x_centre - box.center().x), 0.0)
        gap = _gap(child, entries[index + 1][0]) if index + 1 < len(entries) else 0.0
        if row == "A":
            shift = y - box.top
            y = y - box.height() - gap
        else:
            shift = y - box.bottom
            y = y + box.height() + gap
        result.append([row, child, nets, db.DCplxTrans(0.0, kit.snap(shift)) * trans])
    return result


def _width(item):
    return max((child.bbox().width() for child, _ in item), default=0.0)


def _height(item):
    """An item's depth, its cells and the gaps between them."""
    return sum(child.bbox().height() for child, _ in item) + sum(_gap(a, b) for (a, _), (b, _) in zip(item, item[1:]))


def shelves(plan, kit):
    """Place a plan: for each row, shelves from the channel outwards, each shelf a list of
    centre items and of side items (P side, from the centre outwards; the N side's items,
    reflected, stand at the same distance on the right), and optionally the width of a hole
    about the axis that the side items keep clear of. An item is a list of (cell, nets) one
    behind another. Each item stands as near the channel as the items of earlier shelves that
    it overlaps in x, a column gap included, let it. The plan's rest goes item by item where it
    adds least to its row's depth, then where it ends nearest the channel and the axis, within
    the width of the shelves and off the hole in row A; of the orders in PACK_ORDERS, the one
    whose rows end shallowest stands."""
    result = []
    skylines = {}  # per row: (x left, x right, depth from the channel where an item ends, its last cell)

    def start_of(row, left, right, first):
        return max((depth + _gap(last, first) for low, high, depth, last in skylines[row] if low < right + COLUMN_GAP_UM - 1e-6 and left < high + COLUMN_GAP_UM - 1e-6), default=0.0)

    def place(row, item, x_centre, flip):
        width = _width(item)
        left, right = x_centre - width / 2, x_centre + width / 2
        start = start_of(row, left, right, item[0][0])
        skylines[row].append((left, right, start + _height(item), item[-1][0]))
        return _stack(item, row, x_centre, -start if row == "A" else start, flip, kit)

    for row in ("A", "B"):
        skylines[row] = []
        for shelf in plan.get(row, []):
            centre, left, right = shelf[:3]
            hole = shelf[3] if len(shelf) > 3 else 0.0
            widths = [_width(item) for item in centre]
            total = sum(widths) + COLUMN_GAP_UM * max(len(centre) - 1, 0)
            x = -total / 2
            for item, width in zip(centre, widths):
                result += place(row, item, x + width / 2, False)
                x += width + COLUMN_GAP_UM
            edge = max(total / 2 + (COLUMN_GAP_UM if centre else 0.0), hole / 2 + COLUMN_GAP_UM if hole else 0.0)
            for item_left, item_right in zip(left, right):
                width = max(_width(item_left), _width(item_right))
                result += place(row, item_left, -(edge + width / 2), False)
                result += place(row, item_right, edge + width / 2, True)
                edge += width + COLUMN_GAP_UM
    half = max((max(-low, high) for line in skylines.values() for low, high, _, _ in line), default=0.0)
    hole = plan.get("hole", 0.0) / 2
    base = {row: list(line) for row, line in skylines.items()}
    best = None
    for order in PACK_ORDERS:
        for row in base:
            skylines[row] = list(base[row])
        trial = []
        for item in sorted(plan.get("rest", []), key=order):
            width, height = _width(item), _height(item)
            spot = None
            for row in ("A", "B"):
                deepest = max((depth for _, _, depth, _ in skylines[row]), default=0.0)
                for step in range(int((2 * half - width) / PACK_STEP_UM) + 1):
                    left = -half + step * PACK_STEP_UM
                    right = left + width
                    if row == "A" and left < hole and -hole < right:
                        continue
                    end = start_of(row, left, right, item[0][0]) + height
                    key = (max(end - deepest, 0.0), end, abs(left + width / 2))
                    if spot is None or key < spot[0]:
                        spot = (key, row, left + width / 2)
            if spot is None:
                raise FloorplanError(f"{item[0][0].name}: no place within {2 * half:g} um")
            _, row, x_centre = spot
            trial += place(row, item, kit.snap(x_centre), False)
        depth = sum(max((end for _, _, end, _ in line), default=0.0) for line in skylines.values())
        if best is None or depth < best[0] - 1e-9:
            best = (depth, trial)
    return result + best[1]


def draw(schematic, core, kit=None, name="mixer", plan=None):
    """The mixer drawn whole from its schematic's device list and its RF path, rf_core.

    plan (default plan_mixer) takes the centre's and the sides' cells and returns the shelves
    of each row. The SPICE view is the schematic's device list; every port is a labelled pin
    in the top cell, on its Metal5 trunk, and RF on rf_core's TopMetal1 straps.
    """
    kit = kit or kitmod.get()
    comp = Component(name, kit)
    wrapped = core_ports(core, kit)
    centre = _centre_cells(schematic, kit, name)
    centre["core"] = (wrapped, {net: net for net in ("GSP", "GSN", "GWP", "GWN", "TP", "TN", "GLP", "GLN", "IFP", "IFN")})
    centre["core"][1].update({f"S{index}_VSS": "VSS" for index in range(len(CORE_VSS_X))})
    sides = {letter: _side_cells(schematic, kit, name, letter) for letter in "PN"}
    layout = (plan or plan_mixer)(centre, sides)
    items = shelves(layout, kit)
    placed.route(comp, items, schematic, kit, elsewhere=("RFP", "RFN"), crowded=True, quiet=QUIET, hushed=HUSHED, pairs=PAIRS, wide=WIDE)
    core_trans = next(trans for row, child, nets, trans in items if child is wrapped)
    _vss_tie(comp, core.info["vss_strap"].transformed(core_trans), comp.ports["VSS"], kit)
    for net in ("RFP", "RFN"):
        box = comp.rect("TopMetal1", wrapped.ports[net].box.transformed(core_trans))
        comp.add_port(net, "TopMetal1", box)
    comp.ports = {port: comp.ports[port] for port in schematic.ports}
    comp.ring = "each"  # every device sits in a ring of its own cell
    comp.info.update(shelves={row: len(layout.get(row, [])) for row in ("A", "B")}, packed=len(layout.get("rest", [])))
    return comp


def _vss_tie(comp, strap, trunk, kit):
    """rf_core's VSS strap carried on Metal4 at its full width up to the VSS trunk, the pin,
    which is the channel's first track over row A, and landed on it through a via array. Only
    rf_core's own VSS lines may stand in its way."""
    tie = db.DBox(strap.left, strap.top, strap.right, trunk.box.top)
    if trunk.box.bottom < strap.top or not (trunk.box.left <= tie.left and tie.right <= trunk.box.right):
        raise FloorplanError(f"the VSS trunk {trunk.box} does not pass over rf_core's strap {strap}")
    keep = kit.rule("Mn_b") + WIDE_SPACE
    near = db.Region(db.DBox(tie.left - keep, tie.bottom, tie.right + keep, tie.top).to_itype(comp.layout.dbu))
    inside = db.Region(tie.to_itype(comp.layout.dbu))
    others = (db.Region(comp.cell.shapes(comp.layer("Metal4"))) & near) - inside
    if not others.is_empty():
        raise FloorplanError(f"Metal4 of other nets stands in the way of the VSS tie at {others.bbox().to_dtype(comp.layout.dbu)}")
    comp.rect("Metal4", tie)
    # The array replaces the cuts that rf_core's own VSS lines landed with.
    cut = {"Metal3": "Via3", "Metal5": "Via4"}[trunk.layer]
    landing = db.DBox(tie.left, trunk.box.bottom, tie.right, trunk.box.top)
    shapes = comp.cell.shapes(comp.layer(cut))
    for shape in [shape for shape in shapes.each_touching(landing.to_itype(comp.layout.dbu))]:
        shapes.erase(shape)
    route.via(comp, cut, landing)


def _fill(keys, centre, width):
    """Shelves of centre cells side by side, greedily, each at most width wide."""
    result, shelf, span = [], [], 0.0
    for key in keys:
        item = [centre[key]]
        if shelf and span + _width(item) > width:
            result.append(shelf)
            shelf, span = [], 0.0
        shelf.append(item)
        span += _width(item) + COLUMN_GAP_UM
    if shelf:
        result.append(shelf)
    return result


def plan_mixer(centre, sides):
    """The mixer's floorplan: shelves from the channel outwards in row A (under the channel)
    and row B (over it). Row A's first shelf is the RF path with, on each side from the axis
    outwards, the MS and MW gate bias resistors, the bleed and its DAC, the LO capacitors, and
    the other resistors with that side's IF load behind them, so that IFP and IFN are drawn
    alike; nothing stands behind the RF path, so that no other line passes under its coupling
    capacitors. Row B holds the injection array with the largest capacitors and
    the reference bank, and behind it the shared rings of small devices, whose lines are dense.
    The rest is packed behind the side cells of either row, where it adds least depth."""
    p, n = sides["P"], sides["N"]
    side_items = lambda s: [[s["gates"]], [s["bleed"], s["dac"]], [s["los"], s["loh"]], [s["bank"], s["load"]]]  # noqa: E731
    first = ([[centre["core"]]], side_items(p), side_items(n))
    core_width = _width([centre["core"]])
    width = core_width + 2 * sum(_width(item) + COLUMN_GAP_UM for item in side_items(p))
    dense = sorted((key for key in centre if key.startswith("shared")), key=lambda key: -_width([centre[key]]))
    sparse = sorted((key for key in centre if key not in dense and key not in ("core", "inj")), key=lambda key: -centre[key][0].bbox().height())
    # In front of the dense rings stand only cells whose few lines may rise anywhere on them.
    open_lines = [key for key in sparse if key in ("ca1m", "clocm", "refs")]
    near = _fill(["inj"] + open_lines, centre, width)
    near += [[[centre[key]]] for key in sparse if key not in open_lines]
    outer = _fill(dense, centre, width)
    row_b = [(near[0], [], []), (outer[0], [], [])]
    # The rest is packed behind: none behind the RF path, whose coupling capacitors no other
    # line may pass under.
    rest = [item for shelf in outer[1:] + near[1:] for item in shelf]
    return {"A": [first], "B": row_b, "rest": rest, "hole": core_width + 2 * COLUMN_GAP_UM}
