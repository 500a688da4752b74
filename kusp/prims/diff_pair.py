from .. import kit as kitmod
from ..kit import parse_um
from .device import _check_count, _tag, check_finger, check_kind, check_length, two_cut_tracks
from .row import Row, RowUnit

MAX_FINGERS = 8
MAX_DUMMIES = 2
TERMINALS = ("DA", "DB", "GA", "GB", "S", "B")


def check_pattern(pattern):
    if not isinstance(pattern, str) or not pattern or set(pattern) - {"A", "B"}:
        raise ValueError(f"pattern {pattern!r} may hold only the letters A and B")
    if pattern.count("A") != pattern.count("B"):
        raise ValueError(f"pattern {pattern!r} holds unequal numbers of A and B units")
    return pattern


def split_fingers(nf, pattern):
    units = pattern.count("A")
    if nf % units:
        raise ValueError(f"nf={nf} cannot be split evenly over the {units} units of each device in pattern {pattern!r}")
    return nf // units


def check_nets(nets, terminals):
    nets = dict(nets or {})
    unknown = set(nets) - set(terminals)
    if unknown:
        raise ValueError(f"nets names unknown terminals {', '.join(sorted(unknown))}")
    return {terminal: nets.get(terminal, terminal) for terminal in terminals}


def diff_pair(w="4u", l="0.13u", nf=4, pattern="ABBA", dummies=1, kind="nmos", nets=None, name=None, kit=None, two_cuts=()):
    """Two matched devices A and B on one row, in a pattern of unit devices, with dummies at both ends.

    w is the total width of each device and nf its number of gate fingers, so every finger
    is w/nf wide. nf lies between 1 and 8 and is split evenly over the units of each device:
    pattern "ABBA" or "ABAB" (any string of equal numbers of A and B, such as "AB", can be
    given) and nf=4 give units of 2 fingers. w/nf lies between the kit minimum (0.15u) and
    10u on a 10 nm grid, and l between the kit minimum (0.13u) and 10u. dummies (0 to 2)
    one-finger dummy devices stand at each end of the row, with gate, source and drain on
    the bulk net. kind is "nmos" or "pmos".

    Ports are DA, DB, GA, GB, S and B, renamed by nets (for example {"S": "VSS"}); terminals
    given the same net share one track. B has a pin only when dummies are drawn, and is
    otherwise reached through the guard ring. two_cuts names the terminals among S, DA, DB and B
    (the dummies' track) that carry current: their tracks are drawn wide enough for every finger to land on them
    through two Via1 cuts.
    """
    kit = kit or kitmod.get()
    check_kind(kind)
    check_pattern(pattern)
    nf = _check_count(nf, "nf", 1, MAX_FINGERS)
    dummies = _check_count(dummies, "dummies", 0, MAX_DUMMIES)
    per_unit = split_fingers(nf, pattern)
    length = check_length(kit, l)
    finger = check_finger(kit, parse_um(w, "w") / nf, f"w {w!r} over nf={nf}")
    nets = check_nets(nets, TERMINALS)
    unique = name is None
    name = name or f"dp_{kind}_w{_tag(finger * nf)}_l{_tag(length)}_nf{nf}_{pattern.lower()}_d{dummies}"

    row = Row(kind, finger, length)
    for index in range(dummies):
        row.add(RowUnit(f"MDL{index + 1}", "D", 1, dummy=True))
    count = {"A": 0, "B": 0}
    for letter in pattern:
        count[letter] += 1
        row.add(
            RowUnit(
                f"M{letter}{count[letter]}",
                letter,
                per_unit,
                drain=nets["D" + letter],
                gate=nets["G" + letter],
                source=nets["S"],
            )
        )
    for index in range(dummies):
        row.add(RowUnit(f"MDR{index + 1}", "D", 1, dummy=True))

    below = [nets["S"], nets["DA"], nets["DB"]] + ([nets["B"]] if dummies else [])
    above = [nets["GA"], nets["GB"]]
    widths = two_cut_tracks(kit, two_cuts, {t: nets[t] for t in ("S", "DA", "DB", "B")})
    if unique and two_cuts:
        name += "".join(f"_{terminal.lower()}2" for terminal in sorted(set(two_cuts)))
    comp = row.build(name, kit, bulk=nets["B"], below=below, above=above, ports=[nets[t] for t in TERMINALS], track_widths=widths, unique=unique)
    comp.info.update(kind=kind, pattern=pattern, dummies=dummies, nf=nf, w=finger * nf, l=length)
    return comp
