"""Cuts of each landing on the listed nets.

A landing is one merged overlap of a net's metal on two adjacent levels; the cuts of the via
layer between them that lie in it join the two levels there. A landing on a listed net with a
single cut fails: one cut carries the net's current alone and opens the net if it is lost.
The nets are traced from the cell's labels through Metal1 to TopMetal2 and the via layers
between them; a listed net that is labelled in a cell is checked in that cell."""

import klayout.db as db

from kusp.check import CheckError, Finding
from kusp.kit import KitError
from kusp.prims.route import METALS, VIAS

LABEL_KINDS = ("pin", "text", "label")


def _index(layout, kit, name):
    try:
        number, datatype = kit.layer(name)
    except KitError as error:
        raise CheckError(str(error)) from None
    return layout.layer(number, datatype)


def traced(layout, cell, kit):
    """The cell flattened into a copy and its nets traced: (LayoutToNetlist, metal regions, cut regions)."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    target = flat.create_cell(cell.name)
    target.copy_tree(cell)
    target.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, target, []))
    metals, cuts = {}, {}
    for name in METALS:
        metals[name] = l2n.make_layer(_index(flat, kit, f"{name}.drawing"), name)
    for name in VIAS:
        cuts[name] = l2n.make_layer(_index(flat, kit, f"{name}.drawing"), name)
    for name in METALS:
        l2n.connect(metals[name])
        for kind in LABEL_KINDS:
            text = l2n.make_text_layer(_index(flat, kit, f"{name}.{kind}"), f"{name}_{kind}")
            l2n.connect(metals[name], text)
    for index, name in enumerate(VIAS):
        l2n.connect(cuts[name])
        l2n.connect(metals[METALS[index]], cuts[name])
        l2n.connect(cuts[name], metals[METALS[index + 1]])
    l2n.extract_netlist()
    return l2n, metals, cuts


def labelled(l2n, name):
    """The traced net that carries the label name, or None."""
    circuit = next(l2n.netlist().each_circuit_top_down(), None)
    if circuit is None:
        return None
    return circuit.net_by_name(name)


def landings(l2n, net, metals, cuts):
    """(via layer, landing box in database units, cut count) for every landing of the net."""
    found = []
    for index, via in enumerate(VIAS):
        lower = l2n.shapes_of_net(net, metals[METALS[index]], True)
        upper = l2n.shapes_of_net(net, metals[METALS[index + 1]], True)
        holes = l2n.shapes_of_net(net, cuts[via], True).merged()
        if holes.is_empty():
            continue
        for overlap in (lower & upper).merged().each():
            inside = holes.interacting(db.Region(overlap))
            if inside.count():
                found.append((via, overlap.bbox(), inside.count()))
    return found


def cut_counts(layout, cell, kit, nets):
    """{net: [(via layer, landing box, cuts)]} for each listed net labelled in the cell."""
    l2n, metals, cuts = traced(layout, cell, kit)
    counts = {}
    for name in nets:
        net = labelled(l2n, name)
        if net is not None:
            counts[name] = landings(l2n, net, metals, cuts)
    return counts


def single_cuts(layout, cell, kit, nets):
    """(findings, names of the listed nets found in the cell)."""
    counts = cut_counts(layout, cell, kit, nets)
    findings = []
    dbu = layout.dbu
    for name, rows in counts.items():
        for via, box, count in rows:
            if count < 2:
                centre = box.center()
                findings.append(Finding("cuts", cell.name, centre.x * dbu, centre.y * dbu, f"{name} lands on {via} through one cut"))
    return findings, set(counts)
