from .. import kit as kitmod
from ..kit import parse_um
from .device import _check_count, _tag, check_finger, check_kind, check_length
from .diff_pair import check_nets
from .row import Row, RowUnit

MAX_UNITS = 32
MAX_FINGERS = 8
MAX_DUMMIES = 2


def parse_ratio(ratio):
    """Unit counts from "1:4" or (1, 4): the diode first, then each output."""
    if isinstance(ratio, str):
        parts = ratio.split(":")
        try:
            counts = [int(part) for part in parts]
        except ValueError:
            raise ValueError(f"ratio {ratio!r} is not unit counts such as '1:4'") from None
    elif isinstance(ratio, (tuple, list)) and all(isinstance(part, int) and not isinstance(part, bool) for part in ratio):
        counts = list(ratio)
    else:
        raise ValueError(f"ratio {ratio!r} is not unit counts such as '1:4'")
    if len(counts) < 2 or any(count < 1 for count in counts):
        raise ValueError(f"ratio {ratio!r} needs a diode and at least one output, each of one unit or more")
    if sum(counts) > MAX_UNITS:
        raise ValueError(f"ratio {ratio!r} has more than {MAX_UNITS} units")
    return counts


def symmetric_order(counts, what):
    """Class indexes along a mirror-symmetric row, each class spread evenly over each half."""
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(
            f"{what} cannot be drawn mirror-symmetric, because more than one class has an odd number of units"
        )
    half = []
    for index, count in enumerate(counts):
        half += [((slot + 0.5) / (count // 2), index) for slot in range(count // 2)]
    half = [index for _, index in sorted(half)]
    middle = odd if odd else []
    return half + middle + half[::-1]


def mirror(w="2u", l="0.5u", nf=2, ratio="1:4", dummies=1, kind="nmos", nets=None, name=None, kit=None):
    """A current mirror of unit devices along one row, the diode and outputs interdigitated, dummies at both ends.

    Every unit is w wide with nf fingers (nf 1 to 8, w/nf from the kit minimum to 10u on a
    10 nm grid, l from the kit minimum to 10u). ratio gives the unit counts of the diode and of
    each output, as "1:4" or "2:4:2", at most 32 units in all. The units are ordered so that
    the row is mirror-symmetric about its centre, which needs at most one count to be odd.
    When more than one count is odd, as in "1:1" or "1:3", every unit is drawn as two devices
    of nf/2 fingers and w/2 each, which needs an even nf. dummies (0 to 2) one-finger dummy
    devices stand at each end.

    Ports are IN (the diode's drain and every gate), OUT (or OUT1, OUT2 for more outputs), S
    and B, renamed by nets. The devices of each class are numbered along the row, halves
    included, so the first diode device is XMIN1. info holds the ratio in units, nf and w of
    one unit, and halves, which is true when every unit is drawn as two devices.
    """
    kit = kit or kitmod.get()
    check_kind(kind)
    counts = parse_ratio(ratio)
    nf = _check_count(nf, "nf", 1, MAX_FINGERS)
    dummies = _check_count(dummies, "dummies", 0, MAX_DUMMIES)
    length = check_length(kit, l)
    finger = check_finger(kit, parse_um(w, "w") / nf, f"w {w!r} over nf={nf}")
    # A unit drawn as two halves makes every count even, so the row can be mirror-symmetric.
    halves = sum(count % 2 for count in counts) > 1
    if halves and nf % 2:
        raise ValueError(
            f"ratio {ratio!r} has more than one odd count, so each unit is drawn as two halves of nf/2 fingers, "
            f"which needs an even nf, not nf={nf}"
        )
    parts = 2 if halves else 1
    order = symmetric_order([count * parts for count in counts], f"ratio {ratio!r}")
    outputs = ["OUT"] if len(counts) == 2 else [f"OUT{index}" for index in range(1, len(counts))]
    terminals = ["IN"] + outputs + ["S", "B"]
    nets = check_nets(nets, terminals)
    unique = name is None
    tag = "_".join(str(count) for count in counts)
    name = name or f"mirror_{kind}_w{_tag(finger * nf)}_l{_tag(length)}_nf{nf}_r{tag}_d{dummies}"

    row = Row(kind, finger, length)
    for index in range(dummies):
        row.add(RowUnit(f"MDL{index + 1}", "D", 1, dummy=True))
    drains = ["IN"] + outputs
    placed = [0] * len(counts)
    for index in order:
        placed[index] += 1
        terminal = drains[index]
        row.add(RowUnit(f"M{terminal}{placed[index]}", terminal, nf // parts, drain=nets[terminal], gate=nets["IN"], source=nets["S"]))
    for index in range(dummies):
        row.add(RowUnit(f"MDR{index + 1}", "D", 1, dummy=True))

    below = [nets["S"]] + [nets[terminal] for terminal in drains] + ([nets["B"]] if dummies else [])
    comp = row.build(name, kit, bulk=nets["B"], below=below, above=[nets["IN"]], ports=[nets[t] for t in terminals], unique=unique)
    comp.info.update(kind=kind, ratio=counts, dummies=dummies, nf=nf, halves=halves, w=finger * nf, l=length, diode="XMIN1")
    return comp
