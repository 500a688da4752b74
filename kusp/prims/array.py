import string

from .. import kit as kitmod
from ..component import Component
from ..kit import parse_um
from . import route
from .device import _check_count, _tag, check_finger, check_kind, check_length, two_cut_tracks
from .diff_pair import check_nets
from .row import Row, RowUnit

MAX_ROWS = 8
MAX_COLUMNS = 16
MAX_FINGERS = 8
MAX_DUMMIES = 2
ROW_GAP = 0.6
STRAP_WIDTH = 0.3
STRAP_SPACE = 0.3


def common_centroid(w="1u", l="0.13u", nf=1, rows=("ABBA", "BAAB"), dummies=1, dummy_rows=0, kind="nmos", nets=None, name=None, kit=None, two_cuts=()):
    """Unit devices in a 2-D pattern in which every class has its centroid at the array centre.

    rows lists the pattern row by row, bottom first, as strings of class letters (A to Z), all
    of one length: 1 to 8 rows of 1 to 16 units, for example ("ABBA", "BAAB"). Every unit is w
    wide with nf fingers (nf 1 to 8, w/nf from the kit minimum to 10u, l from the kit minimum
    to 10u), so a class of k letters is a device of k units. dummies (0 to 2) one-finger
    dummies stand at both ends of every row, and dummy_rows (0 to 2) rows of dummy units lie
    below and above the pattern.

    Each class X has ports DX and GX, and all classes share the source S and the bulk B; nets
    renames them, and terminals on one net share a track. two_cuts names the terminals among
    S, the DX and B whose tracks carry current: they are drawn wide enough for every finger to
    land on them through two Via1 cuts.
    """
    kit = kit or kitmod.get()
    pattern = _check_rows(rows)
    for letter in sorted(set("".join(pattern))):
        _check_centred(pattern, letter)
    return _array(kit, w, l, nf, pattern, dummies, dummy_rows, kind, nets, name, "cc", two_cuts)


def interdigitated(w="1u", l="0.13u", nf=1, classes="AB", units=2, dummies=1, dummy_rows=0, kind="nmos", nets=None, name=None, kit=None, two_cuts=()):
    """One row of unit devices whose classes alternate, each class repeated units times.

    classes names the classes in their order along the row ("AB" gives ABAB for units=2), and
    units lies between 1 and 8. Unit sizes, dummies, dummy rows, ports, nets and two_cuts are
    as for common_centroid. The row is centred only for an odd total of units, so an even one leaves
    each class one unit pitch from the centre by construction.
    """
    kit = kit or kitmod.get()
    if not isinstance(classes, str) or not classes or set(classes) - set(string.ascii_uppercase) or len(set(classes)) != len(classes):
        raise ValueError(f"classes {classes!r} must be distinct letters A to Z")
    units = _check_count(units, "units", 1, MAX_COLUMNS // 2)
    if len(classes) * units > MAX_COLUMNS:
        raise ValueError(f"{len(classes)} classes of {units} units exceed {MAX_COLUMNS} units in a row")
    return _array(kit, w, l, nf, [classes * units], dummies, dummy_rows, kind, nets, name, "id", two_cuts)


def _check_rows(rows):
    if isinstance(rows, str) or not isinstance(rows, (list, tuple)) or not rows:
        raise ValueError(f"rows {rows!r} must be a list of pattern strings such as ('ABBA', 'BAAB')")
    if len(rows) > MAX_ROWS:
        raise ValueError(f"rows {rows!r} has more than {MAX_ROWS} rows")
    for row in rows:
        if not isinstance(row, str) or not row or set(row) - set(string.ascii_uppercase):
            raise ValueError(f"row {row!r} may hold only the letters A to Z")
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"rows {rows!r} are not all of one length")
    if len(rows[0]) > MAX_COLUMNS:
        raise ValueError(f"rows {rows!r} have more than {MAX_COLUMNS} units")
    return list(rows)


def _check_centred(pattern, letter):
    places = [(row, column) for row, text in enumerate(pattern) for column, item in enumerate(text) if item == letter]
    count = len(places)
    if 2 * sum(column for _, column in places) != count * (len(pattern[0]) - 1) or 2 * sum(row for row, _ in places) != count * (
        len(pattern) - 1
    ):
        raise ValueError(f"class {letter} of rows {pattern!r} does not have its centroid at the array centre")


def _array(kit, w, l, nf, pattern, dummies, dummy_rows, kind, nets, name, tag, two_cuts=()):
    check_kind(kind)
    nf = _check_count(nf, "nf", 1, MAX_FINGERS)
    dummies = _check_count(dummies, "dummies", 0, MAX_DUMMIES)
    dummy_rows = _check_count(dummy_rows, "dummy_rows", 0, MAX_DUMMIES)
    length = check_length(kit, l)
    finger = check_finger(kit, parse_um(w, "w") / nf, f"w {w!r} over nf={nf}")
    letters = sorted(set("".join(pattern)))
    terminals = [f"{side}{letter}" for letter in letters for side in "DG"] + ["S", "B"]
    nets = check_nets(nets, terminals)
    widths = two_cut_tracks(kit, two_cuts, {t: nets[t] for t in terminals if not t.startswith("G")})
    unique = name is None
    shape = "_".join(row.lower() for row in pattern)
    name = name or f"{tag}_{kind}_w{_tag(finger * nf)}_l{_tag(length)}_nf{nf}_{shape}_d{dummies}_r{dummy_rows}" + "".join(f"_{t.lower()}2" for t in sorted(set(two_cuts)))
    comp = Component(name, kit, unique=unique)

    # ROWS
    # Nets in more than one row are joined by Metal3 straps over the tracks, so the tracks are
    # made long enough for all of them even where the row itself is short.
    columns = len(pattern[0])
    in_rows = {}
    for text in pattern:
        for letter in set(text):
            in_rows[letter] = in_rows.get(letter, 0) + 1
    shared_count = sum(2 for letter in letters if in_rows[letter] > 1) + (1 if len(pattern) > 1 else 0)
    span = (shared_count + 1) * (STRAP_WIDTH + STRAP_SPACE) + STRAP_SPACE
    texts = [None] * dummy_rows + pattern + [None] * dummy_rows
    rows = []
    count = {letter: 0 for letter in letters}
    for index, text in enumerate(texts):
        row = Row(kind, finger, length)
        for side in range(dummies):
            row.add(RowUnit(f"MR{index}DL{side + 1}", "D", 1, dummy=True))
        present = []
        for column in range(columns):
            if text is None:
                row.add(RowUnit(f"MR{index}DC{column + 1}", "D", nf, dummy=True))
                continue
            letter = text[column]
            count[letter] += 1
            if letter not in present:
                present.append(letter)
            row.add(RowUnit(f"M{letter}{count[letter]}", letter, nf, drain=nets["D" + letter], gate=nets["G" + letter], source=nets["S"]))
        for side in range(dummies):
            row.add(RowUnit(f"MR{index}DR{side + 1}", "D", 1, dummy=True))
        present.sort()
        below = ([nets["S"]] + [nets["D" + letter] for letter in present]) if present else []
        if dummies or text is None:
            below.append(nets["B"])
        above = [nets["G" + letter] for letter in present]
        ports = [nets[t] for t in ["D" + x for x in present] + ["G" + x for x in present]] + ([nets["S"]] if present else []) + [nets["B"]]
        rows.append(row.build(f"{comp.name}_r{index}", kit, bulk=nets["B"], below=below, above=above, ports=ports, track_widths=widths, span=span))

    # STACK AT ONE PITCH
    top = max(row.bbox().top for row in rows)
    bottom = min(row.bbox().bottom for row in rows)
    pitch = kit.snap(top - bottom + ROW_GAP)
    placed = []
    for index, row in enumerate(rows):
        trans = comp.place(row, 0.0, index * pitch)
        placed.append((row, trans))
        comp.add_instance(f"XR{index}", row, list(row.ports))
        comp.rails += [(net, layer, box.transformed(trans)) for net, layer, box in row.rails]

    # NETS ACROSS ROWS
    tracks = {}
    for row, trans in placed:
        for net, port in row.ports.items():
            if port.box is not None and net != nets["B"]:
                tracks.setdefault(net, []).append(port.box.transformed(trans))
    shared = [net for net in dict.fromkeys(nets[t] for t in terminals) if len(tracks.get(net, [])) > 1]
    if shared:
        left = max(min(box.left for box in boxes) for boxes in tracks.values())
        right = min(max(box.right for box in boxes) for boxes in tracks.values())
        step = (right - left) / (len(shared) + 1)
        if step < STRAP_WIDTH + STRAP_SPACE:
            raise ValueError(f"{comp.name}: {len(shared)} nets to join across rows do not fit over {right - left:.2f} um")
        for index, net in enumerate(shared):
            box = route.riser(comp, kit.snap(left + (index + 1) * step), tracks[net], STRAP_WIDTH)
            comp.add_port(net, "Metal3", box)
    for net in dict.fromkeys(nets[t] for t in terminals):
        if net not in comp.ports:
            boxes = tracks.get(net)
            comp.add_port(net, "Metal2" if boxes else None, boxes[0] if boxes else None)
    comp.ports = {net: comp.ports[net] for net in dict.fromkeys(nets[t] for t in terminals)}
    comp.info.update(kind=kind, bulk=nets["B"], rows=pattern, dummies=dummies, dummy_rows=dummy_rows, nf=nf, w=finger * nf, l=length)
    return comp

