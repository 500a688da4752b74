import klayout.db as db

from .. import kit as kitmod
from ..kit import DEVICE_MODELS, format_um, parse_um

MAX_FINGER_UM = 10.0
MAX_LENGTH_UM = 10.0
MAX_FINGERS = 64


def check_kind(kind):
    if kind not in DEVICE_MODELS:
        raise ValueError(f"device kind {kind!r} is not one of {', '.join(DEVICE_MODELS)}")
    return kind


def check_length(kit, l):
    return check_size(kit, l, "l", kit.rule("Gat_a"), MAX_LENGTH_UM)


def check_size(kit, value, what, least, most, floor=None):
    """A drawn size from least to most um on the kit's grid; floor names the least in the
    message, the kit minimum unless given."""
    size = parse_um(value, what)
    if size < least - 1e-9:
        raise ValueError(f"{what} {value!r} is below {floor or f'the kit minimum of {least:g} um'}")
    if size > most + 1e-9:
        raise ValueError(f"{what} {value!r} is above {most:g} um")
    if abs(size / kit.grid - round(size / kit.grid)) > 1e-6:
        raise ValueError(f"{what} {value!r} is off the {kit.grid:g} um grid")
    return round(size, 6)


def check_finger(kit, width, what):
    least = kit.rule("Act_a")
    if width < least - 1e-9:
        raise ValueError(f"{what} gives fingers of {width:g} um, below the kit minimum of {least:g} um")
    if width > MAX_FINGER_UM + 1e-9:
        raise ValueError(f"{what} gives fingers of {width:g} um, above {MAX_FINGER_UM:g} um")
    # the PCell drops the contacts of a finger that is off the 10 nm grid
    if abs(width * 100 - round(width * 100)) > 1e-6:
        raise ValueError(f"{what} gives fingers of {width:g} um, which is not a multiple of 10 nm")
    return round(width, 6)


class Unit:
    """One placed PCell of ng gate fingers, with its stripes and fingers read from the drawn geometry."""

    def __init__(self, comp, kind, finger_w, l, ng, x=0.0, y=0.0):
        self.kind = kind
        self.finger_w = finger_w
        self.l = l
        self.ng = ng
        kit = comp.kit
        params = {"w": format_um(finger_w * ng), "l": format_um(l), "ng": str(ng)}
        self.pcell = kit.pcell(comp.layout, kind, params)
        activ = self._boxes(comp, "Activ")
        origin = activ[0] if activ else db.DBox()
        for box in activ:
            origin += box
        trans = db.DCplxTrans(1.0, 0.0, False, x - origin.left, y - origin.bottom)
        comp.cell.insert(db.DCellInstArray(self.pcell.cell_index(), trans))
        self.activ = trans * origin
        self.stripes = sorted({(b.left, b.bottom, b.right, b.top) for b in self._boxes(comp, "Metal1")})
        self.stripes = [trans * db.DBox(*b) for b in self.stripes]
        fingers = {(b.left, b.bottom, b.right, b.top) for b in self._boxes(comp, "GatPoly")}
        self.fingers = sorted((trans * db.DBox(*b) for b in fingers), key=lambda b: b.left)
        self.wells = [trans * b for b in self._boxes(comp, "NWell")]
        self.implants = [trans * b for b in self._boxes(comp, "pSD")]
        if len(self.stripes) != ng + 1 or len(self.fingers) != ng:
            raise kitmod.KitError(
                f"{kind} PCell with {params} drew {len(self.stripes)} stripes and {len(self.fingers)} fingers"
            )

    def _boxes(self, comp, layer):
        return [
            item.shape().dbbox().transformed(item.dtrans())
            for item in self.pcell.begin_shapes_rec(comp.layer(layer))
            if item.shape().is_box()
        ]

    def terminal(self, index):
        """'s' or 'd' for stripe index, counted from the left; the outer stripes of an even ng are sources."""
        return "s" if index % 2 == 0 else "d"

    @property
    def model(self):
        return DEVICE_MODELS[self.kind]

    def spice_params(self):
        return {"w": format_um(self.finger_w * self.ng), "l": format_um(self.l), "ng": str(self.ng)}


def device(kind="nmos", w="1u", l="0.13u", nf=1, name=None, kit=None, two_cuts=()):
    """One sg13_lv_nmos or sg13_lv_pmos of nf fingers and total width w, routed to ports D, G, S and B.

    kind is "nmos" or "pmos"; w/nf lies between the kit minimum (0.15u) and 10u on a 10 nm
    grid; l lies between the kit minimum (0.13u) and 10u; nf lies between 1 and 64. B is
    the bulk and has no pin until a guard ring is drawn around the device. two_cuts names the
    terminals of S and D that carry current: their tracks are drawn wide enough for every
    finger to land on them through two Via1 cuts.
    """
    from .row import Row, RowUnit

    kit = kit or kitmod.get()
    check_kind(kind)
    length = check_length(kit, l)
    nf = _check_count(nf, "nf", 1, MAX_FINGERS)
    finger = check_finger(kit, parse_um(w, "w") / nf, f"w {w!r} over nf={nf}")
    unique = name is None
    widths = two_cut_tracks(kit, two_cuts, {"S": "S", "D": "D"})
    name = name or f"{kind}_w{_tag(finger * nf)}_l{_tag(length)}_nf{nf}" + "".join(f"_{terminal.lower()}2" for terminal in sorted(set(two_cuts)))
    row = Row(kind, finger, length)
    row.add(RowUnit("M1", "A", nf, drain="D", gate="G", source="S"))
    return row.build(name, kit, bulk="B", below=["S", "D"], above=["G"], ports=["D", "G", "S", "B"], track_widths=widths, unique=unique)


def two_cut_tracks(kit, terminals, nets):
    """Track widths of the named terminals' nets, each wide enough for two Via1 cuts a finger."""
    from .route import two_cut_width

    if isinstance(terminals, str):
        raise ValueError(f"two_cuts {terminals!r} must list terminals, such as ('S',)")
    unknown = [terminal for terminal in terminals if terminal not in nets]
    if unknown:
        raise ValueError(f"two_cuts: {', '.join(map(repr, unknown))} is not one of {', '.join(nets)}")
    width = two_cut_width(kit, "Via1")
    return {nets[terminal]: width for terminal in terminals}


def _check_count(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{what} {value!r} is not a whole number")
    if value < low or value > high:
        raise ValueError(f"{what} {value} is outside {low} to {high}")
    return value


def _tag(value):
    return format_um(value).rstrip("u").replace(".", "p")
