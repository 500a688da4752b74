import re
import shutil
import subprocess

import klayout.db as db
import numpy
import pytest

from kusp import kit as kitmod
from kusp.component import Component
from kusp.prims import route
from kusp.views import gds

# NOMINAL EXTRACTION VALUES
# From the first style of $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
# ("ngspice", variants () and (lvs)): resist allm2 to allm5 88 mohm per square, contact via1 to via4 9000 mohm.
SHEET_OHMS = 0.088
CUT_OHMS = 9.0

# The strap is 150 squares long, so that its metal and its cuts carry about equal shares of the
# total and halving or doubling either the sheet or the cut value moves the total by over 15 %.
WIDTH = 0.4
LENGTH = 60.0  # between the centres of the two via arrays
TOLERANCE = 0.15
CASES = [(1, 2), (2, 2)]

# Magic 8.3.629 crashes in extresist when one net has two ports, and a flat netlist merges the
# two ends of a strap into one node. Pad B therefore sits in a cell of its own: extresist then
# ends the network at the connection to that cell, which keeps the name pad_b_0/B in
# strap.res.ext, though strap.spice still merges it into A.
START = "A"
END = "pad_b_0/B"

SCRIPT = """\
crashbackups stop
drc off
gds read strap.gds
load strap
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o strap.spice
quit -noprompt
"""

RESISTOR_LINES = {
    ".spice": ("r", re.compile(r"R\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)),
    ".ext": ("resist ", re.compile(r'resist\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)')),
}


# DRAWING


def label(comp, net, layer, box):
    """A pin on a child cell, labelled as kusp.views.gds labels the ports of a top cell."""
    centre = box.center()
    comp.cell.shapes(comp.layer(f"{layer}.pin")).insert(box)
    for purpose in ("pin", "text"):
        comp.cell.shapes(comp.layer(f"{layer}.{purpose}")).insert(db.DText(net, centre.x, centre.y))


def draw(folder, cuts_a, cuts_b):
    kit = kitmod.Kit()
    top = Component("strap", kit=kit)
    pad = Component("pad_b", kit=kit)

    # via arrays of one row, which stand at the small array's space (Vn.b)
    size, space, enclosure = kit.rule("Vn_a"), kit.rule("Vn_b"), kit.rule("Vn_c1")
    boxes = []
    for x, cuts in ((0.0, cuts_a), (LENGTH, cuts_b)):
        half = max(WIDTH / 2, kit.snap_up((cuts * size + (cuts - 1) * space) / 2 + enclosure))
        box = db.DBox(x - half, -WIDTH / 2, x + half, WIDTH / 2)
        assert route.via(top, "Via3", box) == cuts
        boxes.append(box)

    # strap and pads
    top.rect("Metal4", db.DBox(boxes[0].left, -WIDTH / 2, boxes[1].right, WIDTH / 2))
    top.rect("Metal3", boxes[0])
    top.add_port("A", "Metal3", boxes[0])
    pad.rect("Metal3", boxes[1])
    label(pad, "B", "Metal3", boxes[1])
    top.place(pad)

    return gds.write(top, folder / "strap.gds")


@pytest.mark.parametrize("x", [0.0, 60.0, -37.5])
def test_a_box_sized_exactly_for_two_cuts_holds_two(x):
    kit = kitmod.Kit()
    comp = Component("exact", kit=kit)
    # a row of two is a small array, so the cuts stand at the small array's space (Vn.b)
    size, space, enclosure = kit.rule("Vn_a"), kit.rule("Vn_b"), kit.rule("Vn_c1")
    half = (2 * size + space) / 2 + enclosure
    assert route.via(comp, "Via3", db.DBox(x - half, -0.2, x + half, 0.2)) == 2
    assert route.via(comp, "Via3", db.DBox(x - half + kit.grid, -0.2, x + half, 0.2)) == 1
    assert half * 2 == pytest.approx(route.two_cut_width(kit, "Via3"))


def side(kit, count, space):
    return count * kit.rule("Vn_a") + (count - 1) * space + 2 * kit.rule("Vn_c1")


@pytest.mark.parametrize("rows, columns, cuts", [(3, 4, 12), (4, 3, 12), (4, 4, 9)])
def test_the_large_array_space_holds_past_three_rows_and_columns(rows, columns, cuts):
    # sized for rows by columns at the small space: with three rows or three columns that many
    # fit (Vn.b); with four of each, the large space (Vn.b1) leaves three by three
    kit = kitmod.Kit()
    comp = Component("array", kit=kit)
    small = kit.rule("Vn_b")
    assert route.via(comp, "Via3", db.DBox(0.0, 0.0, side(kit, columns, small), side(kit, rows, small))) == cuts


# EXTRACTION


def extract(folder):
    """Run Magic's resistance extraction in folder on its strap.gds."""
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH, so the strap's resistance cannot be extracted")
    rcfile = kitmod.Kit().root / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        pytest.fail(f"the kit has no Magic startup file {rcfile}")

    (folder / "extract.tcl").write_text(SCRIPT)
    run = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
        cwd=folder,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=120,
    )
    network = folder / "strap.res.ext"
    if run.returncode != 0 or not network.is_file():
        log = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
        pytest.fail(f"magic ended with code {run.returncode} and wrote no strap.res.ext:\n{log}")
    if not resistors(network):
        pytest.fail(f"Magic's {network.name} holds no resistor, so extresist extracted nothing for the strap")
    return folder


def resistors(path):
    """(node, node, ohms) of each resistor in a SPICE netlist (R lines) or in Magic's .res.ext (resist lines)."""
    start, pattern = RESISTOR_LINES[path.suffix]
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text.lower().startswith(start):
            continue
        match = pattern.fullmatch(text)
        try:
            found.append((match.group(1), match.group(2), float(match.group(3))))
        except (AttributeError, ValueError):
            raise ValueError(f"{path.name} line {number} is not a resistor 'name node node ohms': {text!r}") from None
    return found


def resistance(network, start, end):
    """Resistance between two nodes of a resistor network, by nodal analysis."""
    nodes = sorted({node for first, second, _ in network for node in (first, second)})
    for node in (start, end):
        if node not in nodes:
            raise ValueError(f"node {node} is not in the network (nodes: {', '.join(nodes)})")
    index = {node: position for position, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second, ohms in network:
        if first == second:
            continue
        i, j = index[first], index[second]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms

    # one ampere into start, end grounded
    kept = [position for position in range(len(nodes)) if position != index[end]]
    current = numpy.zeros(len(kept))
    current[kept.index(index[start])] = 1.0
    voltage = numpy.linalg.solve(conductance[numpy.ix_(kept, kept)], current)
    return float(voltage[kept.index(index[start])])


def hand_ohms(cuts_a, cuts_b):
    return SHEET_OHMS * LENGTH / WIDTH + CUT_OHMS / cuts_a + CUT_OHMS / cuts_b


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    done = {}

    def folder(cuts_a, cuts_b):
        if (cuts_a, cuts_b) not in done:
            place = tmp_path_factory.mktemp(f"strap_{cuts_a}_{cuts_b}")
            draw(place, cuts_a, cuts_b)
            done[cuts_a, cuts_b] = extract(place)
        return done[cuts_a, cuts_b]

    return folder


def strap_ohms(extracted, cuts_a, cuts_b):
    return resistance(resistors(extracted(cuts_a, cuts_b) / "strap.res.ext"), START, END)


# TESTS


@pytest.mark.parametrize("cuts_a, cuts_b", CASES)
def test_strap_matches_squares_and_cuts(extracted, cuts_a, cuts_b):
    ohms, hand = strap_ohms(extracted, cuts_a, cuts_b), hand_ohms(cuts_a, cuts_b)
    assert abs(ohms / hand - 1) < TOLERANCE, f"Magic {ohms:.3f} ohm against {hand:.3f} ohm by hand"


def test_one_cut_end_adds_half_a_cut(extracted):
    step = strap_ohms(extracted, 1, 2) - strap_ohms(extracted, 2, 2)
    expected = CUT_OHMS - CUT_OHMS / 2
    assert abs(step / expected - 1) < TOLERANCE, f"one cut for two adds {step:.3f} ohm, expected {expected:.3f}"


@pytest.mark.xfail(
    reason="listed miss: with a landing's two cuts at the small array's space (Vn.b) Magic 8.3.629 "
    "extracts the strap as one resistor from A to pad_b_0/B, and ext2spice, which merges B into A, "
    "drops it, so strap.spice holds no resistor to compare (strap.res.ext still matches the hand "
    "calculation)",
    strict=True,
)
def test_netlist_carries_the_network(extracted):
    folder = extracted(1, 2)
    netlist = resistors(folder / "strap.spice")
    assert netlist, "strap.spice holds no resistor"

    # ext2spice writes each value about 0.5 mohm above the one in strap.res.ext
    network = [ohms for _, _, ohms in resistors(folder / "strap.res.ext")]
    for _, _, ohms in netlist:
        assert any(abs(ohms - value) < 1e-3 for value in network), f"{ohms} ohm of strap.spice is not in strap.res.ext"


def test_garbled_resistor_line_is_refused(tmp_path):
    netlist = tmp_path / "strap.spice"
    netlist.write_text(".subckt strap A\nR0 A.n0 A.n1 9.0005\nR1 A A.n1\n.ends\n")
    with pytest.raises(ValueError, match="strap.spice line 3 is not a resistor"):
        resistors(netlist)
