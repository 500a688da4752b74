"""The mixer drawn from its schematic's device list: every device, resistor and capacitor a
signed-off primitive in its own ring, placed in two rows about one routing channel.

Each cell's nets leave it on Metal4: one vertical line a net, at an x of its own across the
whole block, from the net's pin farthest from the channel to the net's trunk, a Metal5 track
in the channel. Trunks of nets whose x spans do not overlap share a track (left edge first).
A capacitor's top plate reaches Metal4 through a TopMetal1 stub and a landing in the band
between its row and the channel. Every port of the mixer is a labelled pin on its trunk.

This is the first floorplan that draws every device; it is not the symmetric floorplan with
common-centroid arrays of the design, which is still to be drawn.
"""
import math

import klayout.db as db

from .. import kit as kitmod
from ..component import Component
from ..kit import format_um, parse_um
from ..prims import capacitor, device, guard_ring, resistor

GAP_UM = 2.5  # between neighbouring cells in a row
BAND_UM = 4.0  # between a row and the channel: capacitor landings
PITCH_UM = 0.7  # between the vertical lines of two nets
PAD_UM = 0.4  # via landings and vertical lines
TRACK_PITCH_UM = 0.6
TRUNK_UM = 0.3
MAX_FINGERS = 48  # a device of more fingers is drawn as equal parallel parts
MAX_SEGMENT_UM = 20.0  # a longer resistor is drawn as series segments
VIA_UP = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class FloorplanError(ValueError):
    pass


# The supply and tail nets: every device finger on them lands on its track through two Via1
# cuts (kusp check's cut count holds each landing on them to two cuts at least).
TWO_CUT_NETS = ("VSS", "VDD", "VDDL", "TP", "TN")


def carrying(nets):
    """The terminals of a terminal-to-net map whose nets are supply or tail nets."""
    return tuple(terminal for terminal, net in nets.items() if net in TWO_CUT_NETS)


def element_cells(element, kit):
    """The primitive cells of one schematic element, with each cell's port-to-net map."""
    model = element.model
    name = element.name.lower()
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        kind = model.rsplit("_", 1)[1]
        width = parse_um(element.params["w"], "w")
        fingers = int(element.params.get("ng", 1))
        parts = next(count for count in range(1, fingers + 1) if fingers % count == 0 and fingers // count <= MAX_FINGERS)
        drain, gate, source, bulk = element.nets
        cells = []
        for part in range(parts):
            core = device(kind=kind, w=format_um(width / parts), l=element.params["l"], nf=fingers // parts, name=f"{name}_{part}_dev", kit=kit, two_cuts=carrying({"S": source, "D": drain}))
            ring = guard_ring(core, kind="ptap" if kind == "nmos" else "ntap", name=f"{name}_{part}", kit=kit)
            cells.append((ring, {"D": drain, "G": gate, "S": source, "B": bulk}))
        return cells
    if model == "rppd":
        width = parse_um(element.params["w"], "w")
        length = parse_um(element.params["l"], "l")
        segments = math.ceil(length / MAX_SEGMENT_UM - 1e-9)
        segment = round(round(length / segments / kit.grid) * kit.grid, 6)
        if abs(segment * segments - length) > 0.01 * length:
            raise FloorplanError(f"{element.name}: {segments} segments of {segment:g} um are not {length:g} um")
        core = resistor(w=format_um(width), l=format_um(segment), segments=segments, connection="series", dummies=1, name=f"{name}_res", kit=kit)
        ring = guard_ring(core, kind="ptap", name=name, kit=kit)
        first, second, bulk = element.nets
        return [(ring, {"PLUS": first, "MINUS": second, "B": bulk})]
    if model == "cap_cmim":
        cap = capacitor(w=element.params["w"], l=element.params["l"], name=name, kit=kit)
        top, bottom = element.nets
        return [(cap, {"PLUS": top, "MINUS": bottom})]
    raise FloorplanError(f"{element.name}: no primitive draws {model}")


SHARED_MAX_W_UM = 8.0  # a device at most this wide and of at most SHARED_MAX_FINGERS shares a ring
SHARED_MAX_FINGERS = 4
SHARED_SPAN_UM = 40.0  # the devices of one shared ring, side by side
SHARED_GAP_UM = 1.5


def _small(element):
    if element.model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return False
    return parse_um(element.params["w"], "w") <= SHARED_MAX_W_UM + 1e-9 and int(element.params.get("ng", 1)) <= SHARED_MAX_FINGERS


def shared_rings(elements, kit):
    """Small devices of one kind and one bulk net side by side in one ring each, at most
    SHARED_SPAN_UM of devices a ring, in the schematic's order."""
    classes = {}
    for element in elements:
        classes.setdefault((element.model, element.nets[3]), []).append(element)
    cells = []
    for (model, bulk), members in classes.items():
        kind = model.rsplit("_", 1)[1]
        chunk = []
        span = 0.0
        groups = []
        for element in members:
            drain, _, source, _ = element.nets
            core = device(kind=kind, w=element.params["w"], l=element.params["l"], nf=int(element.params.get("ng", 1)), name=f"{element.name.lower()}_dev", kit=kit, two_cuts=carrying({"S": source, "D": drain}))
            width = core.bbox().width()
            if chunk and span + width > SHARED_SPAN_UM:
                groups.append(chunk)
                chunk, span = [], 0.0
            chunk.append((element, core))
            span += width + SHARED_GAP_UM
        if chunk:
            groups.append(chunk)
        for group in groups:
            comp = Component(f"shared_{group[0][0].name.lower()}", kit)
            nets = {}
            x = 0.0
            for index, (element, core) in enumerate(group):
                box = core.bbox()
                trans = comp.place(core, kit.snap(x - box.left), 0.0)
                x += box.width() + SHARED_GAP_UM
                for port, net in zip(("D", "G", "S"), element.nets[:3]):
                    comp.ports[f"{index}_{port}"] = core.ports[port].moved(trans, f"{index}_{port}")
                    nets[f"{index}_{port}"] = net
                comp.add_instance(f"X{index}", core, [f"{index}_D", f"{index}_G", f"{index}_S", "B"])
            comp.add_port("B", None, None)
            comp.info.update(kind=kind, bulk="B")
            ring = guard_ring(comp, kind="ptap" if kind == "nmos" else "ntap", name=f"{comp.name}_ring", kit=kit)
            nets["B"] = bulk
            cells.append((ring, nets))
    return cells


def draw(schematic, kit=None, name=None):
    """The drawn mixer: schematic's elements are its SPICE view, its cells its layout."""
    kit = kit or kitmod.get()
    comp = Component(name or schematic.name, kit)
    small = [element for element in schematic.elements if _small(element)]
    cells = [cell for element in schematic.elements if element not in small for cell in element_cells(element, kit)]
    cells += shared_rings(small, kit)

    # PLACEMENT
    # Tallest first into row A up to half the width, the rest into row B, so that row B is as
    # low as its tallest cell.
    order = sorted(cells, key=lambda item: -item[0].bbox().height())
    half_width = sum(cell[0].bbox().width() + GAP_UM for cell in order) / 2
    rows = {"A": [], "B": []}
    widths = {"A": 0.0, "B": 0.0}
    for cell in order:
        row = "A" if widths["A"] + cell[0].bbox().width() / 2 <= half_width else "B"
        rows[row].append(cell)
        widths[row] += cell[0].bbox().width() + GAP_UM
    placed = []  # (row, component, nets, transformation)
    for row, members in rows.items():
        x = 0.0
        for child, nets in members:
            box = child.bbox()
            y = -box.top if row == "A" else -box.bottom  # row B is moved up once the channel is known
            trans = db.DCplxTrans(1.0, 0.0, False, kit.snap(x - box.left), kit.snap(y))
            placed.append([row, child, nets, trans])
            x += box.width() + GAP_UM
    route(comp, placed, schematic, kit)
    comp.ring = "each"  # every device sits in a ring of its own cell
    comp.info.update(rows={row: [child.name for child, _ in members] for row, members in rows.items()})
    return comp


def route(comp, placed, schematic, kit, elsewhere=(), crowded=False, quiet=(), hushed=(), pairs=(), wide=None):
    """Draw placed cells and join their nets: vertical Metal4 lines from each pin towards the
    channel, Metal5 trunks in it, and the schematic's ports as labelled pins on their trunks.

    placed holds [row, child, nets, transformation]: row A's cells lie below y = 0 and row B's
    above it, and row B is moved up past the channel here. A row's cells may stand one behind
    another: a line from the farther cell crosses the nearer on Metal4, but never over a cell's
    own Metal4 (rf_core's tails and gate landings). The schematic's
    elements become the component's SPICE view, and its ports pins on their trunks, but for
    those in elsewhere, which the caller draws. crowded turns on the search for cells one
    behind another; the trunks of quiet nets have no trunk beside them, the lines of hushed
    nets keep two pitches from other lines, and the two nets of each of pairs share a track
    and its layer where their trunks do not meet. The trunks of wide nets (the supplies) keep
    the tracks on both sides of them and are WIDE_TRUNK_UM wide, their lines and jumpers land
    through two cuts, and wide maps each such net to the row of the trunk that is its pin.
    """
    wide = wide or {}
    # VERTICAL LINES: one x a net and cell
    lines = []  # dict(net, row, x, jog: {port: pad x}, pins: [(layer, box)], child, trans)
    # Lines of one row never meet the other's. Within a row a line holds its x from its cell's
    # far edge to the channel, or, where it jogs in front of its cell, one x up to the jog and
    # another from there: (x, y low, y high) before row B moves up.
    used = {"A": [], "B": []}
    gap_jogs = {"A": [], "B": []}  # (y, x span) of the Metal3 jogs in front of cells
    cells_of = {"A": [], "B": []}
    for row, child, nets, trans in placed:
        cells_of[row].append(child.bbox().transformed(trans))
    raised = {}  # per cell and metal: its jogs (y, x span) and its lines' landings (y, x)
    # Cells that draw on Metal4 themselves: no line of a cell behind one may cross it.
    shields = [(row, child.bbox().transformed(trans), box) for row, child, nets, trans in placed for box in _metal_spans(child, "Metal4", trans)]
    requests = []
    for row, child, nets, trans in sorted(placed, key=lambda item: _freedom(item)):
        groups = {}
        for port, net in nets.items():
            # Ports of one device of a shared ring are named INDEX_PORT; a net leaves each
            # device on a line of its own, since the devices stand side by side.
            device_of = port.split("_", 1)[0] if "_" in port else ""
            groups.setdefault((net, device_of), []).append(port)
        for (net, _), ports in groups.items():
            boxes = [(child.ports[port].layer, child.ports[port].box.transformed(trans)) for port in ports]
            ranges = [_range(child, port, box) for port, (_, box) in zip(ports, boxes)]
            # A resistor's pad (a point) may jog on Metal2 along its row to the line's x.
            pads = [index for index, (low, high) in enumerate(ranges) if high - low < 1e-9 and boxes[index][0] == "Metal1"]
            others = [index for index in range(len(ports)) if index not in pads]
            extent = child.bbox().transformed(trans)
            if others:
                low = max(ranges[index][0] for index in others)
                high = min(ranges[index][1] for index in others)
            else:
                low, high = extent.left + 1.0, extent.right - 1.0
            requests.append((row, child, trans, net, ports, boxes, ranges, pads, low, high))
            # Every pad of a cell is kept from the start, so that no jog crosses one that has
            # no line yet.
            state = raised.setdefault(id(child), {"Metal2": ([], []), "Metal3": ([], [])})
            state["Metal2"][1].extend((boxes[index][1].center().y, ranges[index][0]) for index in pads)
    # Where the lines of cells one behind another compete, the line whose range ends first
    # takes the lowest free x in it (earliest deadline first), cell depth by depth; with cells
    # side by side the order is the cells' (freedom, then width).
    # A pad's own x counts as its range's end, since off it the pad needs a jog.
    def deadline(request):
        ranges, pads, low, high = request[6:10]
        return min([high] + [ranges[index][0] for index in pads])

    # Nearer cells choose first, so that a farther cell's line is the one to jog in front of it.
    def depth(request):
        row, child, trans = request[:3]
        box = child.bbox().transformed(trans)
        return round(-box.top if row == "A" else box.bottom, 3)

    order = sorted(range(len(requests)), key=lambda index: ((depth(requests[index]), deadline(requests[index])) if crowded else (0.0, 0.0), index))
    for index in order:
        row, child, trans, net, ports, boxes, ranges, pads, low, high = requests[index]
        prefer = ranges[pads[0]][0] if pads else low
        own = child.bbox().transformed(trans)
        shadows = [box for other_row, cell, box in shields if other_row == row and (cell.bottom >= own.top - 1e-9 if row == "A" else cell.top <= own.bottom + 1e-9)]
        state = raised.setdefault(id(child), {"Metal2": ([], []), "Metal3": ([], [])})
        reach = (own.bottom, FAR) if row == "A" else (-FAR, own.top)
        x = None
        jog3 = {}
        gap = None
        # A hushed net's line keeps two pitches from others where its pin leaves room for that
        # (3 um of range); a pin fixed at one x, a strap or a resistor's pad, stands where it is.
        hush = net in hushed and high - low >= HUSH_RANGE_UM and not pads
        for candidate in _candidates(_busy(used[row], *reach, hush), prefer, low, high, kit):
            new_jogs, new_lands = _shapes(boxes, ranges, pads, candidate)
            if _fits(state, new_jogs, new_lands) and not _shaded(shadows, candidate):
                x = candidate
                break
        if x is None and crowded and len(ports) == 1 and not pads and boxes[0][0] in ("Metal1", "Metal2"):
            # A pin whose own range is full may reach a free x in its cell by a jog along it
            # one metal up, where the cell draws nothing on that metal.
            upper = ORDER[ORDER.index(boxes[0][0]) + 1]
            extent = child.bbox().transformed(trans)
            y = boxes[0][1].center().y
            for candidate in _candidates(_busy(used[row], *reach, hush), (low + high) / 2, extent.left + 0.5, extent.right - 0.5, kit) if _free_of(child, upper) else ():
                end = low if candidate < low else high
                if upper == "Metal2":
                    new_jogs, new_lands = _shapes(boxes, [(end, end)], [0], candidate)
                else:
                    new_jogs, new_lands = [("Metal3", y, _span(end, candidate), end)], []
                if _fits(state, new_jogs, new_lands) and not _shaded(shadows, candidate):
                    x = candidate
                    if upper == "Metal2":
                        pads, ranges = [0], [(end, end)]
                    else:
                        jog3 = {ports[0]: end}
                    break
        if x is None and crowded:
            # A line of a cell that others stand in front of may jog on Metal3 in the gap in
            # front of it, to an x that is free past those cells.
            found = _gap_jog(row, own, cells_of[row], used[row], gap_jogs[row], shadows, state, boxes, ranges, pads, prefer, low, high, hush, kit)
            if found:
                x, gap, new_jogs, new_lands = found
        if x is not None:
            for layer, y, span, _ in new_jogs:
                state[layer][0].append((y, span))
            for layer, y, at in new_lands:
                state[layer][1].append((y, at))
        if x is None:
            near = [(line["child"].name, line["net"], line["x"]) for line in lines if line["row"] == row and low - 0.7 < line["x"] < high + 0.7]
            raise FloorplanError(f"{child.name}: no free x for net {net} between {low:g} and {high:g} um; taken: {near}")
        if gap is None:
            used[row].append((x, *reach, hush))
            channel_x = x
        else:
            gap_y, channel_x = gap
            if row == "A":
                used[row] += [(x, own.bottom, gap_y, hush), (channel_x, gap_y, FAR, hush)]
            else:
                used[row] += [(x, gap_y, own.top, hush), (channel_x, -FAR, gap_y, hush)]
            gap_jogs[row].append((gap_y, _span(x, channel_x)))
        jog = {ports[index]: ranges[index][0] for index in pads if abs(x - ranges[index][0]) > 1e-9}
        lines.append(dict(net=net, row=row, x=x, cx=channel_x, gap=gap, jog=jog, jog3=jog3, pins=list(zip(ports, boxes)), child=child, trans=trans))

    # TRACKS: left edge first, row A's trunks in the channel's lower half and row B's in its
    # upper half, so that no line of one row enters the other's half. A net in both rows joins
    # its two trunks by a jumper at an x that no line holds.
    spans = {"A": {}, "B": {}}
    for line in lines:
        low, high = spans[line["row"]].get(line["net"], (line["cx"], line["cx"]))
        spans[line["row"]][line["net"]] = (min(low, line["cx"]), max(high, line["cx"]))
    every = [x for row in ("A", "B") for x, low, high, _ in used[row] if (high >= FAR if row == "A" else low <= -FAR)]
    jumpers = {}
    for net in sorted(set(spans["A"]) & set(spans["B"])):
        low = max(spans["A"][net][0], spans["B"][net][0])
        high = min(spans["A"][net][1], spans["B"][net][1])
        prefer = (low + high) / 2 if low <= high else (spans["A"][net][0] + spans["A"][net][1]) / 2
        x = next(_candidates(every, prefer, min(every + [0.0]) - 10.0, max(every) + 10.0, kit), None)
        if x is None:
            raise FloorplanError(f"no free x for the jumper of net {net}")
        every.append(x)
        jumpers[net] = x
        for row in ("A", "B"):
            a, b = spans[row][net]
            spans[row][net] = (min(a, x), max(b, x))
    track_of = {}
    counts = {}
    # A quiet net's trunk keeps the tracks on both sides of it, and the other layer's track at
    # its height, free along its length, so that no other trunk runs beside it. Where crowded,
    # trunks lie on Metal5 and on Metal3, two to a track's height.
    space = TRACK_PITCH_UM + PAD_UM
    layers = TRUNK_LAYERS if crowded else TRUNK_LAYERS[:1]
    for row in ("A", "B"):
        tracks = {layer: [] for layer in layers}  # the (low, high) spans held on each track

        def free(layer, index, low, high):
            held = tracks[layer]
            return index < 0 or index >= len(held) or all(high + space <= start or end + space <= low for start, end in held[index])

        partner_of = {first: second for first, second in pairs}
        for net, (low, high) in sorted(spans[row].items(), key=lambda item: item[1][0]):
            if (row, net) in track_of:
                continue
            # The two nets of a pair whose trunks do not meet share one track and layer.
            group = [(net, low, high)]
            partner = partner_of.get(net) or next((first for first, second in pairs if second == net), None)
            if partner in spans[row]:
                start, end = spans[row][partner]
                if high + space <= start or end + space <= low:
                    group.append((partner, start, end))
            index, chosen = 0, None
            while chosen is None:
                for layer in layers:
                    if all(free(layer, index, a, b) and all(free(*place, a, b) for place in _beside(name, layer, index, layers, quiet, wide)) for name, a, b in group):
                        chosen = layer
                        break
                else:
                    index += 1
            for name, a, b in group:
                for layer, taken in [(chosen, index)] + _beside(name, chosen, index, layers, quiet, wide):
                    if taken >= 0:
                        while len(tracks[layer]) <= taken:
                            tracks[layer].append([])
                        tracks[layer][taken].append((a, b))
                track_of[(row, name)] = (index, chosen)
        counts[row] = max(len(held) for held in tracks.values())
    channel_bottom = BAND_UM
    middle = channel_bottom + TRACK_PITCH_UM * (counts["A"] + 1)
    channel_top = middle + TRACK_PITCH_UM * (counts["B"] + 1)
    row_b_bottom = kit.snap(channel_top + BAND_UM)
    for item in placed:
        if item[0] == "B":
            item[3] = db.DCplxTrans(0.0, row_b_bottom) * item[3]
    for line in lines:
        if line["row"] == "B":
            move = db.DCplxTrans(0.0, row_b_bottom)
            line["trans"] = move * line["trans"]
            if line["gap"] is not None:
                line["gap"] = (line["gap"][0] + row_b_bottom, line["gap"][1])
            line["pins"] = [(port, (layer, box.transformed(move))) for port, (layer, box) in line["pins"]]

    for row, child, nets, trans in placed:
        comp.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))

    # DRAWING THE LINES, LANDINGS AND TRUNKS
    half = PAD_UM / 2
    # Row A's first track lies next to row A, row B's first next to row B.
    track_y = {}
    for (row, net), (index, _) in track_of.items():
        if row == "A":
            track_y[(row, net)] = kit.snap(channel_bottom + TRACK_PITCH_UM * (index + 1))
        else:
            track_y[(row, net)] = kit.snap(channel_top - TRACK_PITCH_UM * (index + 1))
    for line in lines:
        x = line["x"]
        ends = []
        for port, (layer, box) in line["pins"]:
            if port in line["jog"]:
                start, y = line["jog"][port], box.center().y
                tall = LANDING_UM / 2 if line["net"] in wide and box.height() >= LANDING_UM - 1e-9 else 0.15
                _cuts(comp, "Via1", start, y, tall > half)
                comp.rect("Metal2", (min(x, start) - half, y - tall, max(x, start) + half, y + tall))
                ends.append(_land(comp, line["child"], line["trans"], port, "Metal2", db.DBox(x - half, y - tall, x + half, y + tall), x, line["row"], kit, twice=tall > half))
                continue
            if port in line["jog3"]:
                # A wide net's jog is as tall as its pin allows for two cuts at each end.
                start, y = line["jog3"][port], box.center().y
                tall = LANDING_UM / 2 if line["net"] in wide and box.height() >= LANDING_UM - 1e-9 else half
                _cuts(comp, "Via2", start, y, tall > half)
                comp.rect("Metal3", (min(x, start) - half, y - tall, max(x, start) + half, y + tall))
                ends.append(_land(comp, line["child"], line["trans"], port, "Metal3", db.DBox(x - half, y - tall, x + half, y + tall), x, line["row"], kit, twice=tall > half))
                continue
            ends.append(_land(comp, line["child"], line["trans"], port, layer, box, x, line["row"], kit, twice=line["net"] in wide))
        y_track = track_y[(line["row"], line["net"])]
        if line["gap"] is not None:
            # Up to the gap in front of the cell at x, across it on Metal3, on at the channel's x.
            gap_y, channel_x = line["gap"]
            far = min(ends) - half if line["row"] == "A" else max(ends) + half
            comp.rect("Metal4", (x - half, min(far, gap_y - half), x + half, max(far, gap_y + half)))
            comp.rect("Metal3", (min(x, channel_x) - half, gap_y - half, max(x, channel_x) + half, gap_y + half))
            _via(comp, "Via3", x, gap_y)
            _via(comp, "Via3", channel_x, gap_y)
            ends, x = [gap_y], channel_x
        reach = LANDING_UM / 2 if line["net"] in wide else half
        if line["row"] == "A":
            bottom, top = min(ends) - half, y_track + reach
        else:
            bottom, top = y_track - reach, max(ends) + half
        comp.rect("Metal4", (x - half, bottom, x + half, top))
        _cuts(comp, TRUNK_VIA[track_of[(line["row"], line["net"])][1]], x, y_track, line["net"] in wide)
    for net, x in jumpers.items():
        low, high = track_y[("A", net)], track_y[("B", net)]
        reach = LANDING_UM / 2 if net in wide else half
        comp.rect("Metal4", (x - half, low - reach, x + half, high + reach))
        _cuts(comp, TRUNK_VIA[track_of[("A", net)][1]], x, low, net in wide)
        _cuts(comp, TRUNK_VIA[track_of[("B", net)][1]], x, high, net in wide)
    # The pin of a wide net is its trunk in the row that wide names, where the devices that
    # draw most of its current stand; any other net's pin is its first trunk drawn.
    order = sorted(track_y, key=lambda key: key[1] in wide and wide[key[1]] != key[0])
    for row, net in order:
        y = track_y[(row, net)]
        low, high = spans[row][net]
        layer = track_of[(row, net)][1]
        # A trunk of one line is its landing, drawn long enough for its metal's least area (Mn.d).
        reach = max(half, kit.snap_up(kit.rule("Mn_d") / TRUNK_UM / 2 + 0.01))
        width = WIDE_TRUNK_UM if net in wide else TRUNK_UM
        box = db.DBox(low - reach, y - width / 2, high + reach, y + width / 2)
        comp.rect(layer, box)
        if net in schematic.ports and net not in comp.ports:
            comp.add_port(net, layer, box)
    missing = [port for port in schematic.ports if port not in comp.ports and port not in elsewhere]
    if missing:
        raise FloorplanError(f"ports {', '.join(missing)} reach no device")
    comp.ports = {port: comp.ports[port] for port in schematic.ports if port not in elsewhere}
    for element in schematic.elements:
        comp.add_element(element)
    comp.info.update(tracks=counts, jumpers=len(jumpers), trunks={key: (track_of[key], spans[key[0]][key[1]]) for key in track_of}, jogs=sum(line["gap"] is not None for line in lines))


def _freedom(item):
    """Cells whose nets have the least room to leave first: resistors' pads, then by width."""
    row, child, nets, trans = item
    return (0 if "PLUS" in child.ports and child.ports["PLUS"].layer == "Metal1" else 1, child.bbox().width())


def _range(child, port, box):
    """Where on a pin a line may rise: inside it by half a landing, or, for a capacitor's top
    plate, by half the TopMetal1 stub."""
    layer = child.ports[port].layer
    margin = 1.0 if layer == "TopMetal1" else PAD_UM / 2 + 0.05
    if box.width() < 2 * margin:
        centre = round(round(box.center().x / 0.005) * 0.005, 6)
        return centre, centre
    return box.left + margin, box.right - margin


def _span(a, b):
    return (min(a, b) - 0.5, max(a, b) + 0.5)


def _shapes(boxes, ranges, pads, x):
    """The Metal2 and Metal3 jogs (metal, y, x span) and landings (metal, y, x) that a line at x
    draws in its cell: a pad off the line jogs on Metal2, and each via stack from a Metal1 or
    Metal2 pin leaves a landing on each metal it passes."""
    jogs, lands = [], []
    for index, (layer, box) in enumerate(boxes):
        y = box.center().y
        if index in pads and abs(x - ranges[index][0]) > 1e-9:
            jogs.append(("Metal2", y, _span(ranges[index][0], x), ranges[index][0]))
            lands.append(("Metal3", y, x))
        elif layer == "Metal1":
            lands += [("Metal2", y, x), ("Metal3", y, x)]
        elif layer == "Metal2":
            lands.append(("Metal3", y, x))
    return jogs, lands


APART = {"Metal2": 0.8, "Metal3": 0.65}  # um in y between jogs and landings of one metal


def _fits(state, jogs, lands):
    """Whether new jogs and landings keep clear of a cell's jogs, and new jogs of its landings,
    on the same metal (Metal2 jogs are 0.3 um and Metal3 jogs 0.4 um tall, landings 0.4 um)."""
    for layer, y, (low, high), start in jogs:
        old_jogs, old_lands = state[layer]
        if any(abs(y - other_y) < APART[layer] and low < other[1] and other[0] < high for other_y, other in old_jogs):
            return False
        # A jog leaves its own pad, which is kept among the landings.
        if any(abs(y - other_y) < APART[layer] and low - 0.2 < at < high + 0.2 and not (abs(at - start) < 1e-9 and abs(y - other_y) < 1e-9) for other_y, at in old_lands):
            return False
    for layer, y, at in lands:
        old_jogs = state[layer][0]
        if any(abs(y - other_y) < APART[layer] and other[0] - 0.2 < at < other[1] + 0.2 for other_y, other in old_jogs):
            return False
    return True


def _shaded(shadows, x):
    return any(box.left - PAD_UM - 0.3 < x < box.right + PAD_UM + 0.3 for box in shadows)


def _metal_spans(child, layer, trans):
    """The boxes of a cell's merged shapes on a metal, placed."""
    region = db.Region(child.cell.begin_shapes_rec(child.layer(layer))).merged()
    return [polygon.bbox().to_dtype(child.layout.dbu).transformed(trans) for polygon in region.each()]


def _free_of(child, layer):
    """Whether a cell draws nothing on layer, at any depth."""
    return child.cell.begin_shapes_rec(child.layer(layer)).at_end()


TRUNK_LAYERS = ("Metal5", "Metal3")
# A wide trunk fills the two free tracks beside it but for the metal's space to the next.
WIDE_TRUNK_UM = 0.9
LANDING_UM = 0.7  # a line's end on a wide trunk: two cuts 0.22 um apart, 0.05 um inside it
TRUNK_VIA = {"Metal5": "Via4", "Metal3": "Via3"}
FAR = 1e6  # um: a line's reach into its channel
HUSH_RANGE_UM = 3.0
GAP_LEVELS = (0.6, 1.25, 1.9, 2.55, 3.2)  # um from a cell's edge: the Metal3 jogs in front of it, 0.65 um apart


def _busy(used, low, high, hush=False):
    """The x of every line whose hold overlaps low to high in y, with half a um to spare; a
    quiet line, or any line where the one to place is quiet, also holds a pitch either side."""
    found = []
    for x, start, end, quiet in used:
        if start < high + 0.5 and low < end + 0.5:
            found += [x - PITCH_UM, x, x + PITCH_UM] if quiet or hush else [x]
    return found


def _gap_jog(row, own, cells, used, gap_jogs, shadows, state, boxes, ranges, pads, prefer, low, high, hush, kit):
    """A line that rises at x in its cell's range to a jog in front of the cell and on at
    another x: (x, (jog y, channel x), jogs, landings), or None."""
    front = [box for box in cells if box.right > own.left and box.left < own.right and (box.bottom >= own.top - 1e-9 if row == "A" else box.top <= own.bottom + 1e-9)]
    if not front:
        return None
    room = (min(box.bottom for box in front) - own.top) if row == "A" else (own.bottom - max(box.top for box in front))
    for level in GAP_LEVELS:
        if level > room - 0.6:
            break
        gap_y = kit.snap(own.top + level if row == "A" else own.bottom - level)
        lower = (own.bottom, gap_y) if row == "A" else (gap_y, own.top)
        upper = (gap_y, FAR) if row == "A" else (-FAR, gap_y)
        for x in _candidates(_busy(used, *lower, hush), prefer, low, high, kit):
            new_jogs, new_lands = _shapes(boxes, ranges, pads, x)
            if not _fits(state, new_jogs, new_lands):
                continue
            for channel_x in _candidates(_busy(used, *upper, hush), x, own.left - 40.0, own.right + 40.0, kit):
                span = _span(x, channel_x)
                if _shaded(shadows, channel_x) or any(abs(gap_y - y) < 0.6 and span[0] < other[1] and other[0] < span[1] for y, other in gap_jogs):
                    continue
                return x, (gap_y, channel_x), new_jogs, new_lands
            break
    return None


def _candidates(used, prefer, low, high, kit, step=0.005):
    """Free x within low to high, nearest prefer first."""
    prefer = min(max(prefer, low), high)
    for count in range(int((high - low) / step) + 2):
        for x in (prefer + count * step, prefer - count * step) if count else (prefer,):
            x = round(round(x / step) * step, 6)
            if low - 1e-9 <= x <= high + 1e-9 and all(abs(x - other) >= PITCH_UM - 1e-9 for other in used):
                yield x


def _beside(net, layer, index, layers, quiet, wide):
    """The tracks that a trunk keeps free: a quiet net's both sides and the other layer's track
    at its height, a wide net's both sides, which it half fills."""
    if net in quiet:
        return [(layer, index - 1), (layer, index + 1)] + [(other, index) for other in layers if other != layer]
    if net in wide:
        return [(layer, index - 1), (layer, index + 1)]
    return []


def _cuts(comp, name, x, y, two):
    """One cut at x, y, or two along the line, 0.22 um apart."""
    if not two:
        _via(comp, name, x, y)
        return
    pitch = (comp.kit.rule("Vn_a") + comp.kit.rule("Vn_b")) / 2
    for offset in (-pitch, pitch):
        _via(comp, name, x, y + offset)


def _via(comp, name, x, y):
    size = comp.kit.rule("Vn_a") if name != "Via1" else comp.kit.rule("V1_a")
    comp.rect(name, (x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def _land(comp, child, trans, port, layer, box, x, row, kit, twice=False):
    """Vias from a pin up to Metal4 at x; returns the y of the landing. With twice, a Metal1 to
    Metal3 pin tall enough for it gets two cuts a level, one over the other."""
    half = PAD_UM / 2
    if layer == "TopMetal1":
        # The stub leaves the top plate towards the channel and lands beyond the bottom plate.
        plate = child.bbox().transformed(trans)
        edge = plate.top if row == "A" else plate.bottom
        y = edge + 2.0 if row == "A" else edge - 2.0
        stub_half = 1.0
        if row == "A":
            comp.rect("TopMetal1", (x - stub_half, box.top - 2.0, x + stub_half, y + stub_half))
        else:
            comp.rect("TopMetal1", (x - stub_half, y - stub_half, x + stub_half, box.bottom + 2.0))
        comp.rect("Metal5", (x - 0.5, y - 0.5, x + 0.5, y + 0.5))
        size = kit.rule("TV1_a")
        comp.rect("TopVia1", (x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        _via(comp, "Via4", x, y)
        comp.rect("Metal4", (x - half, y - half, x + half, y + half))
        return y
    if layer == "Metal5":
        # The bottom plate's margin outside the MIM, on the channel's side. With twice a
        # second cut stands on a Metal5 stub out of the plate, one cut pitch nearer the channel.
        y = box.top - 0.3 if row == "A" else box.bottom + 0.3
        _via(comp, "Via4", x, y)
        comp.rect("Metal4", (x - half, y - half, x + half, y + half))
        if twice:
            pitch = kit.rule("Vn_a") + kit.rule("Vn_b")
            reach = kit.rule("Vn_a") / 2 + kit.rule("Vn_c1")
            second = y + pitch if row == "A" else y - pitch
            _via(comp, "Via4", x, second)
            low, high = sorted((y, second))
            comp.rect("Metal5", (x - half, low - reach, x + half, high + reach))
            comp.rect("Metal4", (x - half, low - half, x + half, high + half))
        return y
    y = box.center().y
    at = ORDER.index(layer)
    tall = half
    if twice and box.height() >= LANDING_UM - 1e-9:
        tall = LANDING_UM / 2
    for upper in ORDER[at + 1 : ORDER.index("Metal4") + 1]:
        comp.rect(upper, (x - half, y - tall, x + half, y + tall))
    for lower in ORDER[at : ORDER.index("Metal4")]:
        _cuts(comp, VIA_UP[lower], x, y, tall > half)
    return y
