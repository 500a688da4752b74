from dataclasses import dataclass

import klayout.db as db

from ..component import Component, Port
from . import route
from .device import Unit

TRACK_WIDTH = 0.4
TRACK_SPACE = 0.3
TRACK_OVERHANG = 0.6
STRAP_WIDTH = 0.4
STRAP_PITCH = 1.0


@dataclass
class RowUnit:
    name: str
    label: str  # device class such as A or B
    ng: int
    drain: str = None
    gate: str = None
    source: str = None
    dummy: bool = False


class Row:
    """Unit devices on one row, sources and drains on Metal2 tracks below, gates on tracks above.

    Every unit is its own PCell with its own diffusion, so units never share a stripe and
    any order of classes can be drawn. Dummies have every terminal on the bulk net.
    """

    def __init__(self, kind, finger_w, l):
        self.kind = kind
        self.finger_w = finger_w
        self.l = l
        self.units = []

    def add(self, unit):
        self.units.append(unit)

    def build(self, name, kit, bulk, below, above, ports, track_widths=None, unique=False, span=0.0):
        comp = Component(name, kit, unique=unique)
        self.draw(comp, bulk, below, above, track_widths or {}, span)
        order = []
        for port in ports:
            if port not in order:
                order.append(port)
        comp.ports = {net: comp.ports[net] if net in comp.ports else None for net in order}
        missing = [net for net, port in comp.ports.items() if port is None and net != bulk]
        if missing:
            raise ValueError(f"{comp.name}: no track for {', '.join(missing)}")
        for net in list(comp.ports):
            if comp.ports[net] is None:
                comp.ports[net] = Port(net, None, None)
        return comp

    # DRAWING

    def draw(self, comp, bulk, below, above, track_widths, span=0.0):
        """Draw the row; span is the least length of its tracks, centred on the row."""
        kit = comp.kit
        gap = kit.rule("Act_b")
        pad = route.min_via_pad(kit)
        m1_space = kit.rule("M1_b")
        cont = kit.rule("Cnt_a")
        poly_cover = kit.rule("Cnt_d")
        m1_cover = kit.rule("M1_c1")

        placed = []
        x = 0.0
        for spec in self.units:
            unit = Unit(comp, self.kind, self.finger_w, self.l, spec.ng, x, 0.0)
            placed.append((spec, unit))
            x = kit.snap(unit.activ.right + gap)

        # GATE BARS
        stripe_top = max(s.top for _, u in placed for s in u.stripes)
        activ_top = max(u.activ.top for _, u in placed)
        cont_y = kit.snap(max(stripe_top + m1_space + m1_cover, activ_top + kit.rule("Cnt_e")))
        poly_y0 = cont_y - poly_cover
        poly_y1 = cont_y + cont + poly_cover
        m1_y0 = cont_y - m1_cover
        m1_y1 = cont_y + cont + m1_cover
        bars = []
        for spec, unit in placed:
            left = unit.fingers[0].left
            right = unit.fingers[-1].right
            least = cont + 2 * poly_cover
            # A short gate widens outward to the grid, because a bar rounded to the nearest
            # grid point can end up 5 nm short of one contact.
            if right - left < least:
                middle = (left + right) / 2
                left, right = kit.snap_down(middle - least / 2), kit.snap_up(middle + least / 2)
            comp.rect("GatPoly", (left, poly_y0, right, poly_y1))
            for finger in unit.fingers:
                if finger.top < poly_y0:
                    comp.rect("GatPoly", (finger.left, finger.top, finger.right, poly_y0))
            route.contacts(comp, db.DBox(left + poly_cover, cont_y, right - poly_cover, cont_y + cont))
            bar = db.DBox(left + poly_cover - m1_cover, m1_y0, right - poly_cover + m1_cover, m1_y1)
            if spec.dummy:
                stripe = unit.stripes[0]
                comp.rect("Metal1", (stripe.left, stripe.top, stripe.right, m1_y1))
                bar = db.DBox(stripe.left, m1_y0, bar.right, m1_y1)
            comp.rect("Metal1", bar)
            bars.append(bar)

        # TRACKS
        joins = len([net for net in _unique(above) if net in below])
        row_left = min(u.activ.left for _, u in placed) - TRACK_OVERHANG - joins * STRAP_PITCH
        row_right = max(u.activ.right for _, u in placed) + TRACK_OVERHANG + joins * STRAP_PITCH
        if row_right - row_left < span:
            middle = (row_left + row_right) / 2
            row_left, row_right = kit.snap_down(middle - span / 2), kit.snap_up(middle + span / 2)
        stripe_bottom = min(s.bottom for _, u in placed for s in u.stripes)
        finger_bottom = min(f.bottom for _, u in placed for f in u.fingers)
        below_tracks = {}
        y = min(stripe_bottom, finger_bottom) - TRACK_SPACE
        for net in _unique(below):
            width = track_widths.get(net, TRACK_WIDTH)
            below_tracks[net] = db.DBox(row_left, kit.snap(y - width), row_right, kit.snap(y))
            y = kit.snap(y - width - TRACK_SPACE)
        above_tracks = {}
        y = m1_y1 + TRACK_SPACE
        for net in _unique(above):
            width = track_widths.get(net, TRACK_WIDTH)
            above_tracks[net] = db.DBox(row_left, kit.snap(y), row_right, kit.snap(y + width))
            y = kit.snap(y + width + TRACK_SPACE)
        for box in list(below_tracks.values()) + list(above_tracks.values()):
            comp.rect("Metal2", box)

        # A net with a track on both sides (a diode) is joined at the left end on Metal3
        joined = [net for net in above_tracks if net in below_tracks]
        for index, net in enumerate(joined):
            x = row_left + (index + 0.5) * STRAP_PITCH
            if x + STRAP_PITCH / 2 > min(u.activ.left for _, u in placed):
                raise ValueError(f"{comp.name}: no room to join {len(joined)} nets at the row end")
            route.riser(comp, kit.snap(x), [below_tracks[net], above_tracks[net]], STRAP_WIDTH)

        # STRIPES TO TRACKS
        for (spec, unit), bar in zip(placed, bars):
            dummy = spec.dummy
            for index, stripe in enumerate(unit.stripes):
                net = bulk if dummy else (spec.source if unit.terminal(index) == "s" else spec.drain)
                track = self._track(below_tracks, net, spec)
                middle = (stripe.left + stripe.right) / 2
                x0, x1 = kit.snap(middle - pad / 2), kit.snap(middle + pad / 2)
                comp.rect("Metal1", (x0, track.bottom, x1, stripe.bottom))
                route.via(comp, "Via1", db.DBox(x0, track.bottom, x1, track.top))
            if not dummy:
                track = self._track(above_tracks, spec.gate, spec)
                middle = kit.snap((bar.left + bar.right) / 2)
                x0, x1 = kit.snap(middle - pad / 2), kit.snap(middle + pad / 2)
                comp.rect("Metal1", (x0, bar.bottom, x1, track.top))
                route.via(comp, "Via1", db.DBox(x0, track.bottom, x1, track.top))

        # WELL AND IMPLANT
        if self.kind == "pmos":
            well = _cover(u.wells for _, u in placed)
            implant = _cover(u.implants for _, u in placed)
            comp.rect("pSD", implant)
            comp.rect("NWell", well)

        # DEVICES AND PORTS
        for spec, unit in placed:
            if spec.dummy:
                nets = [bulk, bulk, bulk, bulk]
            else:
                nets = [spec.drain, spec.gate, spec.source, bulk]
            comp.add_device("X" + spec.name, nets, unit.model, **unit.spice_params())
        for tracks in (below_tracks, above_tracks):
            for net, box in tracks.items():
                if net not in comp.ports:
                    comp.add_port(net, "Metal2", box)
        comp.rails += [(net, "Metal2", box) for net, box in below_tracks.items()]
        comp.info["tracks"] = {"below": below_tracks, "above": above_tracks}
        comp.info.update(kind=self.kind, bulk=bulk)
        comp.info["units"] = [(spec.name, "dummy" if spec.dummy else spec.label, unit.activ) for spec, unit in placed]
        return comp

    def _track(self, tracks, net, spec):
        if net not in tracks:
            raise ValueError(f"unit {spec.name}: no track for net {net}")
        return tracks[net]


def _unique(nets):
    order = []
    for net in nets:
        if net not in order:
            order.append(net)
    return order


def _cover(groups):
    box = db.DBox()
    for group in groups:
        for item in group:
            box += item
    return box
